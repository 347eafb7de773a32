"""Linear loop response"""

import math

import numpy as np
from scipy.optimize import brentq

GRID_LOW = 1e3
GRID_HIGH = 1e10
GRID_POINTS = 4000


def _check(icp_a, kvco_hz_per_v, r_ohm, c1_f, c2_f, divide, delay_s, alpha, tau_s, r3_ohm=0.0, cw_f=0.0):
    values = dict(icp_a=icp_a, kvco_hz_per_v=kvco_hz_per_v, r_ohm=r_ohm, c1_f=c1_f, c2_f=c2_f,
                  divide=divide, delay_s=delay_s, alpha=alpha, tau_s=tau_s, r3_ohm=r3_ohm, cw_f=cw_f)
    for name, value in values.items():
        if not isinstance(value, (int, float, np.floating, np.integer)) or not math.isfinite(value):
            raise ValueError(f"{name} must be a finite number, got {value!r}")
    for name in ("icp_a", "kvco_hz_per_v", "r_ohm", "c1_f", "divide"):
        if values[name] <= 0:
            raise ValueError(f"{name} must be positive, got {values[name]!r}")
    for name in ("c2_f", "delay_s", "tau_s", "r3_ohm", "cw_f"):
        if values[name] < 0:
            raise ValueError(f"{name} must not be negative, got {values[name]!r}")
    if not 0 <= alpha < 1:
        raise ValueError(f"alpha must lie in [0, 1), got {alpha!r}")


def well_capacitance_ratio(frequency_hz, r_ohm, c1_f, c2_f, r3_ohm=0.0, cw_f=0.0):
    """Q(s) = C2 (1 + s R3 Cw) + Cw + C1 (1 + s R3 Cw) / (1 + s R C1), so that the wells see 1 / (s Q) of the pump.

    Its real part is positive at every frequency, so its angle needs no unwrapping.
    """
    s = 2j * np.pi * np.asarray(frequency_hz, dtype=float)
    well = 1 + s * r3_ohm * cw_f
    return c2_f * well + cw_f + c1_f * well / (1 + s * r_ohm * c1_f)


def open_loop(frequency_hz, icp_a, kvco_hz_per_v, r_ohm, c1_f, c2_f, divide=32, delay_s=5e-9,
              alpha=0.0, tau_s=0.0, r3_ohm=0.0, cw_f=0.0):
    """Open-loop gain G(j 2 pi f) of the type-2 loop, third order and fourth with R3.

    kvco_hz_per_v is the magnitude of the oscillator gain, since the pump's polarity is wired to
    match its sign. alpha is the share of a control step that the varactor gates follow at once,
    Cv / (Cc + Cv), and tau_s the time constant with which they return, R (Cc + Cv). The varactor
    therefore sees (1 + s (1 - alpha) tau) / (1 + s tau) of the step. c2_f is what sits on the
    pump's output, and cw_f the wells' capacitance behind r3_ohm.
    """
    _check(icp_a, kvco_hz_per_v, r_ohm, c1_f, c2_f, divide, delay_s, alpha, tau_s, r3_ohm, cw_f)
    frequency = np.asarray(frequency_hz, dtype=float)
    if np.any(frequency <= 0) or not np.all(np.isfinite(frequency)):
        raise ValueError("frequencies must be positive and finite")
    s = 2j * np.pi * frequency

    # Filter transimpedance to the wells
    impedance = 1 / (s * well_capacitance_ratio(frequency, r_ohm, c1_f, c2_f, r3_ohm, cw_f))

    # Pump, oscillator, divider and delay
    gain = icp_a / (2 * np.pi) * (2 * np.pi * kvco_hz_per_v) / s * impedance / divide
    gain = gain * np.exp(-s * delay_s)

    # Varactor gate doublet
    if alpha > 0 and tau_s > 0:
        gain = gain * (1 + s * (1 - alpha) * tau_s) / (1 + s * tau_s)
    return gain


def _phase_deg(frequency_hz, r_ohm, c1_f, c2_f, delay_s, alpha, tau_s, r3_ohm=0.0, cw_f=0.0):
    """Unwrapped open-loop phase in degrees, summed from its factors."""
    omega = 2 * np.pi * np.asarray(frequency_hz, dtype=float)
    ratio = well_capacitance_ratio(frequency_hz, r_ohm, c1_f, c2_f, r3_ohm, cw_f)
    phase = -np.pi - np.angle(ratio) - omega * delay_s
    if alpha > 0 and tau_s > 0:
        phase = phase + np.arctan(omega * (1 - alpha) * tau_s) - np.arctan(omega * tau_s)
    return np.degrees(phase)


def _first_crossing(function, level):
    """Lowest grid frequency where function falls through level, refined by brentq."""
    grid = np.logspace(math.log10(GRID_LOW), math.log10(GRID_HIGH), GRID_POINTS)
    values = function(grid)
    below = np.nonzero(values < level)[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError(f"the response does not fall through {level:.4g} between "
                         f"{GRID_LOW:.0e} and {GRID_HIGH:.0e} Hz")
    upper = below[0]
    return float(brentq(lambda f: float(function(np.array([f]))[0]) - level,
                        grid[upper - 1], grid[upper], xtol=1e-6, rtol=1e-12))


def crossover_hz(icp_a, kvco_hz_per_v, r_ohm, c1_f, c2_f, divide=32, delay_s=5e-9, alpha=0.0, tau_s=0.0,
                 r3_ohm=0.0, cw_f=0.0):
    """Frequency where |G| first falls through 1."""
    arguments = (icp_a, kvco_hz_per_v, r_ohm, c1_f, c2_f, divide, delay_s, alpha, tau_s, r3_ohm, cw_f)
    return _first_crossing(lambda f: np.abs(open_loop(f, *arguments)), 1.0)


def phase_margin_deg(icp_a, kvco_hz_per_v, r_ohm, c1_f, c2_f, divide=32, delay_s=5e-9, alpha=0.0, tau_s=0.0,
                     r3_ohm=0.0, cw_f=0.0):
    """180 degrees plus the open-loop phase at the crossover."""
    crossing = crossover_hz(icp_a, kvco_hz_per_v, r_ohm, c1_f, c2_f, divide, delay_s, alpha, tau_s, r3_ohm, cw_f)
    return float(180.0 + _phase_deg(crossing, r_ohm, c1_f, c2_f, delay_s, alpha, tau_s, r3_ohm, cw_f))


def bandwidth_hz(icp_a, kvco_hz_per_v, r_ohm, c1_f, c2_f, divide=32, delay_s=5e-9, alpha=0.0, tau_s=0.0,
                 r3_ohm=0.0, cw_f=0.0):
    """Closed-loop -3 dB frequency of the output phase, |G / (1 + G)| = 1/sqrt(2)."""
    arguments = (icp_a, kvco_hz_per_v, r_ohm, c1_f, c2_f, divide, delay_s, alpha, tau_s, r3_ohm, cw_f)

    def closed(frequency):
        gain = open_loop(frequency, *arguments)
        return np.abs(gain / (1 + gain))

    return _first_crossing(closed, 1 / math.sqrt(2))
