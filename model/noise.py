"""Phase noise budget"""

import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from model import netlist, spicerun, waveform

ROOT = Path(__file__).resolve().parent.parent
BOLTZMANN = 1.380649e-23
BAND = (10e3, 62.5e6)
OFFSETS = np.logspace(3, 8, 201)

# Kicked oscillator run
# At tt a 10-cycle gap gave the same rms sensitivity and a 10% lower mean, and twice the charge
# gave the same sensitivity, so the shorter gap is kept for run time. The two runs' difference
# cancels most of the integration error, and a 2 ps step moved F by 0.4% from 1.25 ps.
STEP = 2e-12
FIRST_KICK = 4e-9
KICK_GAP_CYCLES = 6
TANK_KICKS = 24
TAP_KICKS = 12
TANK_CHARGE = 10e-15
TAP_CHARGE = 20e-15
PUSH_CURRENT = 100e-6
KICK_WIDTH = 4e-12
SWEEP_CYCLES = 1.25
BIAS_POINTS = 24
ISF_HARMONICS = 7
ISF_MIN_HARMONICS = 3

# Small-signal runs
NOISE_FREQUENCIES = (1e3, 1e4, 1e5, 1e6, 1e7, 1e8, 1e9)
FLICKER_AT = 1e5
WHITE_AT = 1e9
OPEN_SWEEP = (3.0e9, 5.5e9, 1001)

# Pump and detector
F_REF = 125e6
CP_HOLD_V = 0.9
REF_EDGE = 200e-12
SOURCE_OHMS = 50


# Units

def dbc_per_hz(sideband_dbm, bandwidth_hz, carrier_dbm):
    """Single-sideband phase noise from an analyser reading in a resolution bandwidth."""
    if not bandwidth_hz > 0:
        raise ValueError(f"resolution bandwidth must be positive, got {bandwidth_hz}")
    for name, value in (("sideband", sideband_dbm), ("carrier", carrier_dbm)):
        if not math.isfinite(value):
            raise ValueError(f"{name} power is not a finite number: {value}")
    return sideband_dbm - 10 * math.log10(bandwidth_hz) - carrier_dbm


def _checked_spectrum(offsets, level):
    offsets = np.asarray(offsets, dtype=float)
    level = np.asarray(level, dtype=float)
    if offsets.ndim != 1 or offsets.shape != level.shape or offsets.size < 2:
        raise ValueError("offsets and levels must be matching 1-D arrays of 2 points or more")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(level))):
        raise ValueError("the spectrum holds a non-finite value")
    if np.any(offsets <= 0) or np.any(np.diff(offsets) <= 0):
        raise ValueError("offsets must be positive and rising")
    return offsets, level


def integrated_phase(offsets, l_dbc_hz, band=BAND):
    """Phase variance in rad^2 from L(f) over band, taking L as a power law between points."""
    offsets, level = _checked_spectrum(offsets, l_dbc_hz)
    low, high = band
    if not 0 < low < high:
        raise ValueError(f"bad band {band}")
    if offsets[0] > low * (1 + 1e-9) or offsets[-1] < high * (1 - 1e-9):
        raise ValueError(f"spectrum from {offsets[0]:.4g} to {offsets[-1]:.4g} Hz "
                         f"does not cover {low:.4g} to {high:.4g} Hz")

    # Clip the grid to the band
    density = 2 * 10 ** (level / 10)
    inside = (offsets > low) & (offsets < high)
    grid = np.concatenate(([low], offsets[inside], [high]))
    log_density = np.interp(np.log(grid), np.log(offsets), np.log(density))
    values = np.exp(log_density)

    # Integrate each segment as a power law
    total = 0.0
    for index in range(grid.size - 1):
        f1, f2 = grid[index], grid[index + 1]
        s1, s2 = values[index], values[index + 1]
        slope = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return total


def jitter_seconds(offsets, l_dbc_hz, carrier_hz, band=BAND):
    """Integrated rms jitter in seconds of a carrier with phase noise L(f)."""
    if not carrier_hz > 0:
        raise ValueError(f"carrier must be positive, got {carrier_hz}")
    return math.sqrt(integrated_phase(offsets, l_dbc_hz, band)) / (2 * math.pi * carrier_hz)


# Leeson model

def leeson(offsets, f0, q, power_w, factor, corner_hz, temperature_c):
    """L(f) in dBc/Hz of an oscillator by Leeson's equation with its 1/f^3 corner."""
    offsets = np.asarray(offsets, dtype=float)
    if min(f0, q, power_w, factor) <= 0 or corner_hz < 0:
        raise ValueError(f"Leeson needs positive f0, Q, power and F, got {f0}, {q}, {power_w}, {factor}")
    kelvin = temperature_c + 273.15
    shape = (1 + (f0 / (2 * q * offsets)) ** 2) * (1 + corner_hz / offsets)
    return 10 * np.log10(2 * factor * BOLTZMANN * kelvin / power_w * shape)


def fit_leeson(white, flicker, f0, q, power_w, temperature_c):
    """F and the 1/f^3 corner that make Leeson's equation match the impulse-sensitivity result.

    white and flicker are the coefficients of S_phi(f) = (white + flicker / f) / (2 pi f)^2.
    """
    if white <= 0 or flicker < 0:
        raise ValueError(f"white term {white} must be positive and flicker term {flicker} not negative")
    kelvin = temperature_c + 273.15
    # Match Leeson's 1/f^2 region, 2FkT/Ps (f0 / 2Qf)^2, to white / (2 (2 pi f)^2)
    factor = white * power_w * q ** 2 / (4 * math.pi ** 2 * BOLTZMANN * kelvin * f0 ** 2)
    return factor, flicker / white


# Open-loop phase slope

def q_from_phase(frequency_hz, phase_rad):
    """(f0, Q) from an open-loop phase sweep, with Q = (w0 / 2) |dphi/dw| where the phase falls through 0."""
    frequency = np.asarray(frequency_hz, dtype=float)
    phase = np.asarray(phase_rad, dtype=float)
    if frequency.ndim != 1 or frequency.shape != phase.shape or frequency.size < 5:
        raise ValueError("frequency and phase must be matching 1-D arrays of 5 points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(phase))):
        raise ValueError("the sweep holds a non-finite value")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("frequencies must rise")
    wrapped = np.angle(np.exp(1j * phase))

    # Find the steepest falling zero crossing
    crossings = np.nonzero((wrapped[:-1] > 0) & (wrapped[1:] <= 0) & (wrapped[:-1] - wrapped[1:] < math.pi))[0]
    if crossings.size == 0:
        raise ValueError("the open-loop phase does not fall through zero in the sweep")
    index = int(crossings[np.argmax(wrapped[crossings] - wrapped[crossings + 1])])

    # Fit a cubic around the crossing
    lower = max(index - 3, 0)
    upper = min(index + 5, frequency.size)
    if upper - lower < 4:
        raise ValueError("too few points around the zero crossing")
    omega = 2 * math.pi * frequency[lower:upper]
    centre = 2 * math.pi * frequency[index]
    scale = omega[-1] - omega[0]
    local = np.unwrap(wrapped[lower:upper])
    local = local - 2 * math.pi * np.round(local[index - lower] / (2 * math.pi))
    coefficients = np.polyfit((omega - centre) / scale, local, 3)
    roots = [root.real for root in np.roots(coefficients)
             if abs(root.imag) < 1e-9 and (omega[0] - centre) / scale <= root.real <= (omega[-1] - centre) / scale]
    if not roots:
        raise ValueError("no real zero of the fitted phase near the crossing")
    root = min(roots, key=abs)
    slope = np.polyval(np.polyder(coefficients), root) / scale
    omega0 = centre + root * scale
    return omega0 / (2 * math.pi), omega0 / 2 * abs(slope)


# Impulse sensitivity

def rising_crossings(time, value):
    """Times at which value rises through zero, each refined by a cubic through four samples."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 4:
        raise ValueError("time and value must be matching arrays of 4 points or more")
    found = []
    for index in np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]:
        lower = max(index - 1, 0)
        upper = min(index + 3, time.size)
        t0, t1 = time[index], time[index + 1]
        estimate = t0 - value[index] * (t1 - t0) / (value[index + 1] - value[index])
        if upper - lower == 4:
            span = time[lower:upper] - t0
            scale = max(t1 - t0, 1e-18)
            coefficients = np.polyfit(span / scale, value[lower:upper], 3)
            roots = [t0 + root.real * scale for root in np.roots(coefficients)
                     if abs(root.imag) < 1e-9 and 0 <= root.real <= (t1 - t0) / scale]
            if roots:
                estimate = min(roots, key=lambda root: abs(root - estimate))
        found.append(estimate)
    return np.array(found)


def amplitude_ratio(time, value, split, stop):
    """Peak amplitude of value in the last stretch before stop over that in the stretch before it."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    span = stop - split
    early = (time >= split - span) & (time < split)
    late = (time >= split) & (time <= stop)
    if early.sum() < 4 or late.sum() < 4:
        raise ValueError("too few samples to compare the amplitude")
    first = 0.5 * (value[early].max() - value[early].min())
    if first <= 0:
        raise ValueError("no swing in the earlier stretch")
    return 0.5 * (value[late].max() - value[late].min()) / first


def kick_times(start, period, count, gap_cycles):
    """Kick centres that step through 1.25 cycles in all.

    The quarter cycle of overlap keeps the whole cycle covered while the varactor gates still
    settle and the period drifts by a few tenths of a percent.
    """
    return start + np.arange(count) * (gap_cycles + SWEEP_CYCLES / count) * period


def isf_from_runs(crossings_plus, crossings_minus, kicks, charges):
    """Phase of each kick in the cycle and the phase shift per coulomb it caused.

    The two runs differ only in the sign of every kick, so half their phase difference is the
    response to one kick and even-order effects cancel. charges holds each kick's signed charge
    in the first run.
    Returns (x, g): x in rad from the rising zero crossing, g in rad/C.
    """
    plus = np.asarray(crossings_plus, dtype=float)
    minus = np.asarray(crossings_minus, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if min(plus.size, minus.size) < 8 or kicks.size < 1:
        raise ValueError(f"{min(plus.size, minus.size)} crossings and {kicks.size} kicks are too few")

    # Pair each crossing with the nearest one of the other run
    period = float(np.median(np.diff(minus)))
    nearest = np.clip(np.searchsorted(plus, minus), 1, plus.size - 1)
    nearest = np.where(np.abs(plus[nearest - 1] - minus) < np.abs(plus[nearest] - minus), nearest - 1, nearest)
    plus = plus[nearest]
    if np.any(np.abs(plus - minus)[minus > kicks[0] - 2 * period] > 0.25 * period):
        raise ValueError("the kicked runs drift apart by more than a quarter period")
    middle = 0.5 * (plus + minus)
    charges = np.broadcast_to(np.asarray(charges, dtype=float), kicks.shape)
    if np.any(charges == 0):
        raise ValueError("kick charge must not be zero")

    # Take the phase difference at each crossing
    difference = -2 * math.pi * (plus - minus) / period

    # Read the step across each kick just before the next one
    ends = np.append(kicks[1:], middle[-1] + 0.5 * period)
    phases, sensitivities = [], []
    for kick, end, charge in zip(kicks, ends, charges):
        before = np.nonzero(middle < kick)[0][-2:]
        after = np.nonzero(middle < end)[0][-2:]
        if before.size < 2 or after.size < 2 or after[0] <= before[-1]:
            raise ValueError(f"no settled crossings around the kick at {kick:.4e} s")
        step = difference[after].mean() - difference[before].mean()
        sensitivities.append(step / (2 * charge))
        last = middle[before[-1]]
        phases.append(2 * math.pi * ((kick - last) / period % 1.0))
    return np.array(phases), np.array(sensitivities)


def fourier_fit(x, values, harmonics=ISF_HARMONICS):
    """Least-squares Fourier series through samples at phases x; returns a callable of phase.

    Fewer harmonics are fitted where the samples leave a gap wider than pi over their number,
    because the kicked runs' period drifts a little from the free run's. Below ISF_MIN_HARMONICS
    the fit fails.
    """
    x = np.asarray(x, dtype=float)
    values = np.asarray(values, dtype=float)
    harmonics = min(harmonics, (x.size - 1) // 2)
    if harmonics < 1:
        raise ValueError(f"{x.size} samples cannot carry a Fourier fit")
    ordered = np.sort(np.mod(x, 2 * np.pi))
    gap = np.max(np.diff(np.append(ordered, ordered[0] + 2 * np.pi)))
    harmonics = min(harmonics, int(np.pi / gap))
    if harmonics < ISF_MIN_HARMONICS:
        raise ValueError(f"samples leave a gap of {gap:.2f} rad in the cycle, too wide for "
                         f"{ISF_MIN_HARMONICS} harmonics")
    columns = [np.ones_like(x)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(order * x), np.sin(order * x)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)

    def series(phase):
        phase = np.asarray(phase, dtype=float)
        total = np.full(phase.shape, coefficients[0])
        for order in range(1, harmonics + 1):
            total = total + coefficients[2 * order - 1] * np.cos(order * phase) \
                + coefficients[2 * order] * np.sin(order * phase)
        return total
    return series


def cyclostationary_terms(sensitivity, white, flicker):
    """White and flicker coefficients of S_phi for a source over one cycle.

    sensitivity is the ISF in rad/C at the source's bias points, white its current noise in
    A^2/Hz there, flicker its 1/f coefficient in A^2 (S = flicker / f). Flicker is taken as a
    slow noise whose amplitude follows the bias, so only the cycle mean of g sqrt(flicker) lifts it.
    """
    sensitivity = np.asarray(sensitivity, dtype=float)
    white = np.asarray(white, dtype=float)
    flicker = np.asarray(flicker, dtype=float)
    if not sensitivity.shape == white.shape == flicker.shape or sensitivity.size < 2:
        raise ValueError("sensitivity and noise samples must match and hold 2 points or more")
    if np.any(white < 0) or np.any(flicker < 0):
        raise ValueError("a noise density is negative")
    return float(np.mean(sensitivity ** 2 * white)), float(np.mean(sensitivity * np.sqrt(flicker)) ** 2)


# Loop transfer

def loop_gain(offsets, icp_a, kvco_hz_per_v, r_ohm, c1_f, c2_f, divide=32, delay_s=5e-9,
              alpha=0.0, tau_s=0.0):
    """Open-loop gain G(j 2 pi f) of the charge-pump loop, with the varactor gate doublet."""
    s = 2j * np.pi * np.asarray(offsets, dtype=float)
    filter_impedance = (1 + s * r_ohm * c1_f) / (
        s * (c1_f + c2_f) * (1 + s * r_ohm * c1_f * c2_f / (c1_f + c2_f)))
    doublet = (1 + s * tau_s * (1 - alpha)) / (1 + s * tau_s)
    return icp_a * filter_impedance * kvco_hz_per_v * doublet * np.exp(-s * delay_s) / (divide * s)


def _loop_values(parameters, band, vctl, temperature, trim):
    method = getattr(parameters, "noise_inputs", None)
    source = method(band, vctl, temperature, trim) if callable(method) else parameters
    values = {}
    for name, default in (("f_ref_hz", None), ("icp_a", None), ("kvco_hz_per_v", None), ("r_ohm", None),
                          ("c1_f", None), ("c2_f", None), ("alpha", None), ("tau_s", None),
                          ("divide", 32), ("delay_s", 5e-9), ("reset_pulse_s", 0.0)):
        if isinstance(source, dict):
            value = source.get(name, default)
        else:
            value = getattr(source, name, default)
        if value is None:
            raise KeyError(f"loop parameters lack {name}")
        value = float(value)
        if not math.isfinite(value) or (value <= 0 and name not in ("alpha", "tau_s", "delay_s", "reset_pulse_s")):
            raise ValueError(f"loop parameter {name} = {value} is not usable")
        values[name] = value
    values["kvco_hz_per_v"] = abs(values["kvco_hz_per_v"])
    return values


def closed_loop(offsets, loop, sources):
    """Output S_phi (rad^2/Hz) of each source through its transfer function.

    sources holds the input densities on the offsets grid:
    oscillator (rad^2/Hz, free running), pump (A^2/Hz at the filter), filter (V^2/Hz in series
    with R), gates (V^2/Hz at one varactor gate), reference and divider (s^2/Hz of edge time at
    the detector).
    """
    offsets = np.asarray(offsets, dtype=float)
    gain = loop_gain(offsets, loop["icp_a"], loop["kvco_hz_per_v"], loop["r_ohm"], loop["c1_f"], loop["c2_f"],
                     loop["divide"], loop["delay_s"], loop["alpha"], loop["tau_s"])
    s = 2j * np.pi * offsets
    high_pass = np.abs(1 / (1 + gain)) ** 2
    low_pass = np.abs(gain / (1 + gain)) ** 2
    doublet = (1 + s * loop["tau_s"] * (1 - loop["alpha"])) / (1 + s * loop["tau_s"])
    tuning = np.abs(2 * np.pi * loop["kvco_hz_per_v"] * doublet / s) ** 2
    r, c1, c2 = loop["r_ohm"], loop["c1_f"], loop["c2_f"]
    filter_impedance = (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))
    resistor_share = np.abs(c1 / (c1 + c2 + s * r * c1 * c2)) ** 2
    carrier = loop["divide"] * loop["f_ref_hz"]

    # Each of the two varactor gates moves half of K, and their noise is independent
    gate_tuning = 2 * np.abs(2 * np.pi * 0.5 * loop["kvco_hz_per_v"] / s) ** 2
    shaped = {
        "oscillator": sources["oscillator"] * high_pass,
        "pump": sources["pump"] * np.abs(filter_impedance) ** 2 * tuning * high_pass,
        "filter_resistor": sources["filter"] * resistor_share * tuning * high_pass,
        "gate_resistors": sources["gates"] * gate_tuning * high_pass,
        "reference_path": sources["reference"] * (2 * np.pi * carrier) ** 2 * low_pass,
        "divider": sources["divider"] * (2 * np.pi * carrier) ** 2 * low_pass,
    }
    for name, density in shaped.items():
        if np.any(~np.isfinite(density)) or np.any(density < 0):
            raise ValueError(f"{name} noise is not a finite non-negative density")
    return shaped


def edge_jitter(current_noise, current, slope, swing=1.8):
    """rms time error of a CMOS edge whose driving device carries white noise current_noise (A^2/Hz).

    The noise charge gathered over the transition time, swing / slope, is set against the
    driving current: sigma_t = sqrt(S_i t / 2) / I.
    """
    if current_noise < 0 or current <= 0 or slope == 0:
        raise ValueError(f"edge needs noise >= 0, current > 0 and a slope, got {current_noise}, {current}, {slope}")
    return math.sqrt(current_noise * swing / abs(slope) / 2) / current


def edge_density(sigma_s, f_ref):
    """One-sided density in s^2/Hz of white edge-time jitter sampled once a reference cycle."""
    return 2 * sigma_s ** 2 / f_ref


# Decks

def open_core(netlist_text):
    """yc_vco_core with its cross-coupled gates brought out, and replicas that keep their load on the tank."""
    ports, body = netlist.subcircuit(netlist_text, "yc_vco_core")
    pair = [tokens for tokens in netlist.devices(body)
            if {tokens[1], tokens[2]} == {"tank_p", "tank_n"}]
    if {tokens[1] for tokens in pair} != {"tank_p", "tank_n"}:
        raise ValueError("yc_vco_core holds no cross-coupled pair between tank_p and tank_n")
    lines = [f".subckt yc_vco_core_open {' '.join(ports)} drive_p drive_n hold"]
    for line in body:
        tokens = netlist.devices([line])
        if tokens and tokens[0] in pair:
            tokens = tokens[0]
            drive = "drive_n" if tokens[2] == "tank_n" else "drive_p"
            lines.append(" ".join([tokens[0], tokens[1], drive] + tokens[3:]))
            lines.append(" ".join([tokens[0] + "_load", "hold", tokens[2]] + tokens[3:]))
        else:
            lines.append(line)
    lines.append(".ends yc_vco_core_open")
    names = [tokens[0] for tokens in netlist.devices(body)]
    return "\n".join(lines), [tokens[0] for tokens in pair], names


def pair_sides(netlist_text):
    """Names of the pair devices whose drains are on tank_p and on tank_n."""
    _, body = netlist.subcircuit(netlist_text, "yc_vco_core")
    pair = [tokens for tokens in netlist.devices(body) if {tokens[1], tokens[2]} == {"tank_p", "tank_n"}]
    return ([tokens[0] for tokens in pair if tokens[1] == "tank_p"],
            [tokens[0] for tokens in pair if tokens[1] == "tank_n"])


def open_level(level_text):
    """yc_vco with the opened core in place of yc_vco_core."""
    ports, body = netlist.subcircuit(level_text, "yc_vco")
    lines = [f".subckt yc_vco_open {' '.join(ports)} drive_p drive_n hold"]
    swapped = 0
    for line in body:
        tokens = line.split("$")[0].split()
        if tokens and tokens[-1] == "yc_vco_core":
            lines.append(" ".join(tokens[:-1] + ["drive_p", "drive_n", "hold", "yc_vco_core_open"]))
            swapped += 1
        else:
            lines.append(line)
    if swapped != 1:
        raise ValueError(f"yc_vco holds {swapped} instances of yc_vco_core, not one")
    lines.append(".ends yc_vco_open")
    core = next(tokens[0] for tokens in (line.split() for line in lines) if tokens and tokens[-1] == "yc_vco_core_open")
    return "\n".join(lines), core.lower()


def _device_model(netlist_text, instance):
    _, body = netlist.subcircuit(netlist_text, "yc_vco_core")
    for tokens in netlist.devices(body):
        if tokens[0] == instance:
            return netlist.model_name(tokens)
    raise ValueError(f"no device {instance} in yc_vco_core")


def _noise_vector(path, instance, model):
    return f"onoise.m.{path}.{instance}.m{model}"


def _temperature_line(temperature):
    return None if temperature is None else f".temp {temperature:g}"


def _oscillator_lines(band, vctl):
    lines = [
        "vdd vdd 0 {vdd}",
        "xbias vdd 0 nbias pbias ibias_cp ibias_pre yc_bias",
        "xcpload ibias_cp ibias_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "xpreload ibias_pre ibias_pre 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        f"vctl vctl 0 {vctl:.6g}",
    ]
    lines += [f"vb{bit} b{bit} 0 {{{band >> bit & 1}*vdd}}" for bit in range(4)]
    return lines


def _loads(prefix, tank_p, tank_n):
    return [
        f"x{prefix}div vdd 0 {tank_p} {tank_n} {prefix}div2 nbias yc_div2_cml",
        f"x{prefix}tspc {prefix}div2 0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6",
        f"x{prefix}buf vdd 0 {tank_p} {tank_n} {prefix}clk_p {prefix}clk_n nbias yc_outbuf",
        f"x{prefix}pad_p {prefix}clk_p 0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07",
        f"x{prefix}pad_n {prefix}clk_n 0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07",
    ]


def kick_signs(count):
    """Alternate the kicks' signs so that slow responses of the gate network cancel."""
    return np.where(np.arange(count) % 2 == 0, 1.0, -1.0)


def _pwl(times, charge):
    if len(times) == 0:
        return "dc 0"
    peak = 2 * charge / KICK_WIDTH
    points = ["0 0"]
    for centre, sign in zip(times, kick_signs(len(times))):
        start = centre - KICK_WIDTH / 2
        points += [f"{start:.9g} 0", f"{centre:.9g} {{kick_sign*{sign * peak:.6g}}}", f"{start + KICK_WIDTH:.9g} 0"]
    return "pwl(" + " ".join(points) + ")"


def kick_deck(header, netlist, band, vctl, temperature, tank_kicks, tap_kicks, stop,
              runs=((1, "plus", 0.0), (-1, "minus", 0.0))):
    """The oscillator of yc_vco with its loads, kicked at tank_p and then at the coil tap."""
    lines = [
        "* kicked oscillator",
        f'.include "{header}"',
        _temperature_line(temperature),
        f'.include "{netlist}"',
        f'.include "{ROOT}/spice/yc_vco.spice"',
        ".param kick_sign=1 push=0",
        "",
        "* supply, bias, control and band",
    ]
    lines += _oscillator_lines(band, vctl)
    lines += [
        "",
        "* oscillator with its divider and buffer loads",
        "xvco vdd 0 vctl b0 b1 b2 b3 pbias tank_p tank_n yc_vco",
    ]
    lines += _loads("", "tank_p", "tank_n")
    lines += [
        "",
        "* Start near the running common mode and kick the tank once.",
        ".ic v(xvco.ctap)=0.8",
        "istart tank_p tank_n pulse(0 14m 0 10p 10p 40p 1)",
        "",
        "* charge kicks",
        f"ikick_tank 0 tank_p {_pwl(tank_kicks, TANK_CHARGE)}",
        f"ikick_tap 0 xvco.ctap {_pwl(tap_kicks, TAP_CHARGE)}",
        "ipush 0 xvco.ctap dc {push}",
        ".options method=trap",
        "",
        ".control",
        "set num_threads=1",
        "set numdgt=12",
    ]
    for sign, name, push in runs:
        lines += [
            f"alterparam kick_sign={sign}",
            f"alterparam push={push:g}",
            "reset",
            f"tran {STEP:.6g} {stop:.6g} 0 {STEP:.6g}",
            f"wrdata kick_{name}.txt v(tank_p) v(tank_n) v(xvco.ctap) v(pbias)",
            f"echo kicked run {name} done",
        ]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(line for line in lines if line is not None)


def bias_deck(header, netlist, temperature, points, core_vectors):
    """yc_vco_core with its ports held at each bias point of the cycle, and .noise of the port currents."""
    lines = [
        "* oscillator core noise at the cycle's bias points",
        f'.include "{header}"',
        _temperature_line(temperature),
        f'.include "{netlist}"',
        "",
        "vdd vdd 0 {vdd}",
        "xbias vdd 0 nbias pbias ibias_cp ibias_pre yc_bias",
        "xcpload ibias_cp ibias_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "xpreload ibias_pre ibias_pre 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        f"vtp tp 0 {points[0][0]:.6g} ac 1",
        f"vtn tn 0 {points[0][1]:.6g}",
        f"vct ct 0 {points[0][2]:.6g}",
        "xcore vdd 0 ctx tpx tnx pbias yc_vco_core",
        "vsp tp tpx 0",
        "vsn tn tnx 0",
        "vsc ct ctx 0",
        "",
        "* Sum the port currents through a noiseless 1 ohm transresistance",
        "hsum sum 0 poly(3) vsp vsn vsc 0 1 1 1",
        "",
        ".control",
        "set num_threads=1",
        "set numdgt=8",
    ]
    low, high = NOISE_FREQUENCIES[0], NOISE_FREQUENCIES[-1]
    decades = round(math.log10(high / low))
    for index, (tank_p, tank_n, tap) in enumerate(points):
        lines += [
            f"alter vtp dc = {tank_p:.6g}",
            f"alter vtn dc = {tank_n:.6g}",
            f"alter vct dc = {tap:.6g}",
            f"noise v(sum) vtp dec 1 {low:g} {high:g} 1",
            "setplot previous",
            f"wrdata bias_{index:02d}.txt onoise_spectrum " + " ".join(core_vectors),
        ]
    lines += [f"echo {len(points)} bias points done", "quit", ".endc", ".end", ""]
    if decades != len(NOISE_FREQUENCIES) - 1:
        raise ValueError("noise frequencies must be whole decades")
    return "\n".join(line for line in lines if line is not None)


def open_deck(header, netlist, temperature, band, vctl, open_text, core_vectors, gate_node, gate_vectors):
    """Closed oscillator for the DC point, an opened copy driven at its gates, and one measured for Z and noise."""
    start, stop, points = OPEN_SWEEP
    lines = [
        "* opened oscillator",
        f'.include "{header}"',
        _temperature_line(temperature),
        f'.include "{netlist}"',
        f'.include "{ROOT}/spice/yc_vco.spice"',
        open_text,
        "",
        "* supply, bias, control and band",
    ]
    lines += _oscillator_lines(band, vctl)
    lines += [
        "",
        "* closed copy that sets the DC point",
        "xref vdd 0 vctl b0 b1 b2 b3 pbias ref_p ref_n yc_vco",
        "",
        "* copy driven differentially at the pair's gates",
        "vdrive_p drive_p 0 0.8 ac 0.5",
        "vdrive_n drive_n 0 0.8 ac 0.5 180",
        "vhold hold 0 0.8",
        "xa vdd 0 vctl b0 b1 b2 b3 pbias a_p a_n drive_p drive_n hold yc_vco_open",
    ]
    lines += _loads("a", "a_p", "a_n")
    lines += [
        "",
        "* copy with its gates held, fed by a differential test current",
        "xb vdd 0 vctl b0 b1 b2 b3 pbias b_p b_n hold hold hold yc_vco_open",
        "itest b_n b_p dc 0 ac 1",
    ]
    lines += _loads("b", "b_p", "b_n")
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set numdgt=10",
        "op",
        "let level = v(ref_p)",
        "print level",
        "alter vdrive_p dc = $&level",
        "alter vdrive_n dc = $&level",
        "alter vhold dc = $&level",
        f"ac lin {points} {start:g} {stop:g}",
        "wrdata open_ac.txt v(a_p)-v(a_n) v(b_p)-v(b_n)",
        f"noise v(b_p, b_n) itest lin {points} {start:g} {stop:g} 1",
        "setplot previous",
        "wrdata open_noise.txt onoise_spectrum " + " ".join(core_vectors),
        f"noise v(xref.xbank.{gate_node}) itest dec 5 1e3 1e9 1",
        "setplot previous",
        "wrdata gate_noise.txt " + " ".join(gate_vectors),
        "echo opened oscillator done",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(line for line in lines if line is not None)


def pump_deck(header, netlist, temperature, trim, hold_v):
    """Detector pulse width from two aligned edges, pump noise with both currents on, and the detector's input gate."""
    period = 1 / F_REF
    bits = [(trim & 0xF) >> bit & 1 for bit in range(4)]
    lines = [
        "* detector and pump noise",
        f'.include "{header}"',
        _temperature_line(temperature),
        f'.include "{netlist}"',
        "",
        "vdd vdd 0 {vdd}",
        "xbias vdd 0 nbias pbias icp ipre yc_bias",
        "xpre ipre ipre 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        "",
        "* detector with aligned reference and feedback edges",
        f"vref refs 0 pulse(0 {{vdd}} 2n {REF_EDGE:g} {REF_EDGE:g} 3.8n {period:g})",
        f"rref refs ref {SOURCE_OHMS}",
        f"vfb fbs 0 pulse(0 {{vdd}} 2n {REF_EDGE:g} {REF_EDGE:g} 3.8n {period:g})",
        f"rfb fbs fb {SOURCE_OHMS}",
        "xpfd vdd 0 ref fb vdd up upb dn dnb yc_pfd",
        "xcpl vdd 0 dn dnb up upb outl icp 0 0 0 0 yc_cp",
        f"vhl outl 0 {hold_v:.6g}",
        "",
        "* second detector with both inputs high and its input gate's output held at mid-rail",
        f"vin ins 0 {{vdd}} ac 1",
        f"rin ins in {SOURCE_OHMS}",
        f"rinf ins inf {SOURCE_OHMS}",
        "xgate vdd 0 in inf vdd gup gupb gdn gdnb yc_pfd",
        "vgate xgate.refn gsense 0",
        "vgatehold gsense 0 0.9",
        "hgate gnoise 0 vgate 1",
        "",
        "* pump at the trim code with both currents on, its output held by a sensed source",
        "vup upon 0 {vdd} ac 1",
        "vupb uponb 0 0",
    ]
    lines += [f"vt{bit} tb{bit} 0 {{{bits[bit]}*vdd}}" for bit in range(4)]
    lines += [
        "xcp vdd 0 uponb upon upon uponb out icp tb0 tb1 tb2 tb3 yc_cp",
        "vsense out outh 0",
        f"vhold outh 0 {hold_v:.6g}",
        "hcp sense 0 vsense 1",
        "",
        ".options method=trap",
        ".control",
        "set num_threads=1",
        "set numdgt=10",
        "tran 2p 4n 0 2p",
        "meas tran up_rise when v(xpfd.upn)=0.9 fall=1",
        "meas tran up_fall when v(xpfd.upn)=0.9 rise=1",
        "meas tran gate_high when v(xpfd.refn)=1.1 fall=1",
        "meas tran gate_low when v(xpfd.refn)=0.7 fall=1",
        "let reset_pulse = up_fall - up_rise",
        "let ref_slope = 0.4 / (gate_low - gate_high)",
        "print reset_pulse ref_slope",
        "noise v(sense) vup dec 1 1e3 1e9",
        "setplot previous",
        "wrdata pump_noise.txt onoise_spectrum",
        "op",
        "let gate_current = abs(i(vgate))",
        "print gate_current",
        "noise v(gnoise) vin dec 1 1e9 1e10",
        "setplot previous",
        "let gate_white = onoise_spectrum[0]^2",
        "print gate_white",
        "echo detector and pump done",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(line for line in lines if line is not None)


DIVIDER_STOP = 16e-9
DIVIDER_STAGES = (
    ("yc_div2_cml", "out", "cml_out"),
    ("yc_div2_tspc", "out", "tspc_out"),
    ("yc_div8", "sb1", "xdiv8.sb1"),
    ("yc_div8", "sb2", "xdiv8.sb2"),
    ("yc_div8", "sb3", "xdiv8.sb3"),
    ("yc_div8", "out", "fb"),
)


def inverter(netlist_text, cell, node):
    """(nfet tokens, pfet tokens) of the static inverter in cell that drives node."""
    _, body = netlist.subcircuit(netlist_text, cell)
    devices = netlist.devices(body)
    pulls = {}
    for tokens in devices:
        model = next((token for token in tokens[5:] if token.startswith("sky130_")), "")
        if tokens[1] != node:
            continue
        if "nfet" in model and tokens[3] == "vss":
            pulls.setdefault("n", []).append(tokens)
        elif "pfet" in model and tokens[3] == "vdd":
            pulls.setdefault("p", []).append(tokens)
    if len(pulls.get("n", [])) != 1 or len(pulls.get("p", [])) != 1 or pulls["n"][0][2] != pulls["p"][0][2]:
        raise ValueError(f"{cell}: {node} is not driven by one static inverter")
    return pulls["n"][0], pulls["p"][0]


def divider_deck(header, netlist, temperature, stages):
    """The divider chain from a 4 GHz tank into the detector, and each stage's inverter held at mid-rail."""
    lines = [
        "* divider edge noise",
        f'.include "{header}"',
        _temperature_line(temperature),
        f'.include "{netlist}"',
        "",
        "vdd vdd 0 {vdd}",
        "xbias vdd 0 nbias pbias icp ipre yc_bias",
        "xcpl icp icp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "xpre ipre ipre 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        "",
        "* tank stand-in at 4 GHz through 50 ohm",
        f"vtp tps 0 sin(0.8 0.4 {32 * F_REF:g})",
        f"vtn tns 0 sin(0.8 -0.4 {32 * F_REF:g})",
        f"rtp tps tank_p {SOURCE_OHMS}",
        f"rtn tns tank_n {SOURCE_OHMS}",
        "",
        "* divider chain with the detector as its load",
        "xcml vdd 0 tank_p tank_n cml_out nbias yc_div2_cml",
        "xtspc vdd 0 cml_out tspc_out yc_div2_tspc",
        "xdiv8 vdd 0 tspc_out fb yc_div8",
        "xpfd vdd 0 vdd fb vdd up upb dn dnb yc_pfd",
        "",
        "* each stage's devices, one pulling at a time, output held at mid-rail",
    ]
    for index, (nfet, pfet) in enumerate(stages):
        lines += [
            " ".join([f"xfall{index}", f"fall{index}", "vdd", "0", "0"] + nfet[5:]),
            f"vfall{index} fall{index} 0 {{vdd/2}}",
            f"hfall{index} fallnoise{index} 0 vfall{index} 1",
            " ".join([f"xrise{index}", f"rise{index}", "0", "vdd", "vdd"] + pfet[5:]),
            f"vrise{index} rise{index} 0 {{vdd/2}}",
            f"hrise{index} risenoise{index} 0 vrise{index} 1",
        ]
    lines += [
        "vac acin 0 0 ac 1",
        "rac acin 0 1k",
        ".options method=trap",
        "",
        ".control",
        "set num_threads=1",
        "set numdgt=10",
        f"tran 2p {DIVIDER_STOP:g} 0 2p",
    ]
    for index, (_, _, node) in enumerate(DIVIDER_STAGES[:len(stages)]):
        for edge in ("rise", "fall"):
            lines += [
                f"meas tran {edge}_a{index} when v({node})={'0.7' if edge == 'rise' else '1.1'} {edge}=last",
                f"meas tran {edge}_b{index} when v({node})={'1.1' if edge == 'rise' else '0.7'} {edge}=last",
                f"let {edge}_slope{index} = 0.4 / ({edge}_b{index} - {edge}_a{index})",
                f"print {edge}_slope{index}",
            ]
    lines.append("op")
    for index in range(len(stages)):
        lines += [f"let fall_current{index} = abs(i(vfall{index}))",
                  f"let rise_current{index} = abs(i(vrise{index}))",
                  f"print fall_current{index} rise_current{index}"]
    for index in range(len(stages)):
        for edge in ("rise", "fall"):
            lines += [f"noise v({edge}noise{index}) vac dec 1 1e9 1e10", "setplot previous",
                      f"let {edge}_white{index} = onoise_spectrum[0]^2", f"print {edge}_white{index}"]
    lines += ["echo divider done", "quit", ".endc", ".end", ""]
    return "\n".join(line for line in lines if line is not None)


def worst_edge(rise, fall):
    """The larger of the rising and falling edge's jitter."""
    return max(rise, fall)


def divider_noise(folder, temperature):
    """rms edge jitter of the feedback edge from the static inverters along the divider chain."""
    folder = Path(folder)
    header, cells = spicerun.header_and_netlist()
    netlist_text = Path(cells).read_text()
    stages = [inverter(netlist_text, cell, node) for cell, node, _ in DIVIDER_STAGES]
    print(f"noise: divider chain, {len(stages)} inverter stages", flush=True)
    log = spicerun.run(divider_deck(header, cells, temperature, stages), folder, "divider")
    names = [f"{edge}_{kind}{index}" for index in range(len(stages)) for edge in ("rise", "fall")
             for kind in ("slope", "current", "white")]
    figures = spicerun.measures(log, names)
    variance = 0.0
    for index in range(len(stages)):
        jitters = [edge_jitter(figures[f"{edge}_white{index}"], figures[f"{edge}_current{index}"],
                               figures[f"{edge}_slope{index}"]) for edge in ("rise", "fall")]
        variance += worst_edge(*jitters) ** 2
    return math.sqrt(variance)


# Run parsing

def _read_spectrum(path, count):
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"{path}: no such file")
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] != 2 * count:
        raise RuntimeError(f"{path}: {table.shape[1]} columns, expected {2 * count}")
    if not np.all(np.isfinite(table)):
        raise RuntimeError(f"{path}: a non-finite value")
    return table[:, 0], [table[:, 2 * index + 1] for index in range(count)]


def white_and_flicker(frequency, density):
    """(white A^2/Hz, flicker coefficient A^2) of a noise density S(f) = white + flicker / f."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    white = float(np.interp(math.log(WHITE_AT), np.log(frequency), density))
    low = float(np.interp(math.log(FLICKER_AT), np.log(frequency), density))
    return white, max(low - white, 0.0) * FLICKER_AT


def _sample_cycle(time, values, start, period, count):
    phases = 2 * np.pi * np.arange(count) / count
    at = start + phases / (2 * np.pi) * period
    return phases, [np.interp(at, time, value) for value in values]


# Budget

def oscillator_noise(folder, band, vctl, temperature):
    """Free-running phase noise of yc_vco at band and vctl: Q, power, F, corner and the LTV terms."""
    folder = Path(folder)
    header, cells = spicerun.header_and_netlist()
    netlist_text = Path(cells).read_text()
    level_text = (ROOT / "spice" / "yc_vco.spice").read_text()
    core_text, _, core_names = open_core(netlist_text)
    level_open, core_instance = open_level(level_text)

    # Give extracted fixed-width resistors their noise in the opened runs
    noisy_text = netlist.noisy_resistors(netlist_text)
    noisy_cells = cells
    if noisy_text.splitlines() != netlist_text.splitlines():
        folder.mkdir(parents=True, exist_ok=True)
        noisy_cells = folder / "cells_noisy.spice"
        noisy_cells.write_text(noisy_text)
        print(f"noise: fixed-width resistors written as the general model in {noisy_cells.name}", flush=True)

    # Open the loop for Q, the tank resistance and the stationary tank noise
    print("noise: opened oscillator AC and noise", flush=True)
    open_vectors = [_noise_vector(f"xb.{core_instance}", name, _device_model(netlist_text, name))
                    for name in core_names]
    resistors = netlist.gate_resistors(noisy_text)
    gate_node = resistors[0][0]
    gate_vectors = [f"onoise_r.xref.xbank.{name}.{part}" for node, name in resistors if node == gate_node
                    for part in ("rbody", "rhead")]
    deck = open_deck(header, noisy_cells, temperature, band, vctl, core_text + "\n" + level_open, open_vectors,
                     gate_node, gate_vectors)
    spicerun.run(deck, folder, "open")
    frequency, (gain_real, gain_imag, z_real, z_imag) = _read_ac(folder / "open_ac.txt")
    f_open, q = q_from_phase(frequency, np.angle(gain_real + 1j * gain_imag))
    start_gain = float(np.interp(f_open, frequency, np.abs(gain_real + 1j * gain_imag)))
    if start_gain < 1:
        raise RuntimeError(f"the oscillator cannot start at band {band} and {vctl} V: "
                           f"its opened loop gives {start_gain:.3f} at {f_open / 1e9:.4f} GHz")
    r_tank = float(np.interp(f_open, frequency, np.abs(z_real + 1j * z_imag)))
    noise_frequency, columns = _read_spectrum(folder / "open_noise.txt", 1 + len(core_names))
    linear = columns[0] ** 2 - sum(column ** 2 for column in columns[1:])
    tank_current = max(float(np.interp(f_open, noise_frequency, linear)), 0.0) / r_tank ** 2
    gate_frequency, gate_columns = _read_spectrum(folder / "gate_noise.txt", len(gate_vectors))
    gate_density = np.sqrt(sum(column ** 2 for column in gate_columns))

    # Measure the running period, which the opened loop gives only to a few percent
    free_runs = ((0, "free", 0.0), (0, "pushed", PUSH_CURRENT))
    spicerun.run(kick_deck(header, cells, band, vctl, temperature, [], [], FIRST_KICK, runs=free_runs),
                 folder, "free")
    time_free, free = waveform.read_wrdata(folder / "kick_free.txt", 4)
    time_pushed, pushed = waveform.read_wrdata(folder / "kick_pushed.txt", 4)
    running = rising_crossings(time_free, free[0] - free[1])
    running = running[running > FIRST_KICK / 2]
    decay = amplitude_ratio(time_free, free[0] - free[1], 0.75 * FIRST_KICK, FIRST_KICK)
    if running.size < 4 or decay < 0.75:
        raise RuntimeError(f"the oscillator does not sustain oscillation at band {band} and {vctl} V: "
                           f"its amplitude falls to {decay:.2f} of itself in {FIRST_KICK / 4 * 1e9:.1f} ns")
    period = float(np.mean(np.diff(running[-4:])))

    # Push the tap with a steady current to check the tap sensitivity's mean
    moved = rising_crossings(time_pushed, pushed[0] - pushed[1])
    moved = moved[moved > FIRST_KICK / 2]
    if moved.size < 4:
        raise RuntimeError("the pushed run does not oscillate")
    pushing = (1 / np.mean(np.diff(moved)) - 1 / np.mean(np.diff(running))) / PUSH_CURRENT

    # Kick the running oscillator, stepping through the cycle
    tank_kicks = kick_times(FIRST_KICK, period, TANK_KICKS, KICK_GAP_CYCLES)
    tap_start = tank_kicks[-1] + (KICK_GAP_CYCLES + 1) * period
    tap_kicks = kick_times(tap_start, period, TAP_KICKS, KICK_GAP_CYCLES)
    stop = tap_kicks[-1] + (KICK_GAP_CYCLES + 1) * period
    print(f"noise: kicking the oscillator {TANK_KICKS + TAP_KICKS} times in each of two runs", flush=True)
    spicerun.run(kick_deck(header, cells, band, vctl, temperature, tank_kicks, tap_kicks, stop), folder, "kick")
    time_plus, plus = waveform.read_wrdata(folder / "kick_plus.txt", 4)
    time_minus, minus = waveform.read_wrdata(folder / "kick_minus.txt", 4)
    crossings_plus = rising_crossings(time_plus, plus[0] - plus[1])
    crossings_minus = rising_crossings(time_minus, minus[0] - minus[1])
    kicks = np.concatenate((tank_kicks, tap_kicks))
    charges = np.concatenate((TANK_CHARGE * kick_signs(TANK_KICKS), TAP_CHARGE * kick_signs(TAP_KICKS)))
    x, g = isf_from_runs(crossings_plus, crossings_minus, kicks, charges)
    tank_x, tank_g = x[:TANK_KICKS], g[:TANK_KICKS]
    tap_x, tap_g = x[TANK_KICKS:], g[TANK_KICKS:]

    # Read the free-running cycle before the first kick
    settled = crossings_minus[crossings_minus < FIRST_KICK - period]
    if settled.size < 4:
        raise RuntimeError("the oscillator has not settled before the first kick")
    f0 = 1 / float(np.mean(np.diff(settled[-3:])))
    cycle_start = settled[-2]
    phases, (tank_p, tank_n, tap, _) = _sample_cycle(time_minus, minus, cycle_start, 1 / f0, BIAS_POINTS)
    mask = (time_minus >= cycle_start) & (time_minus <= cycle_start + 1 / f0)
    difference = (minus[0] - minus[1])[mask]
    amplitude = 0.5 * (difference.max() - difference.min())
    print(f"noise: oscillator runs at {f0 / 1e9:.4f} GHz with {amplitude * 1e3:.0f} mV differential amplitude",
          flush=True)

    # Run the core's noise at each bias point
    drains_p, drains_n = pair_sides(netlist_text)
    vectors = [_noise_vector("xcore", name, _device_model(netlist_text, name)) for name in drains_p + drains_n]
    points = list(zip(tank_p, tank_n, tap))
    print(f"noise: core noise at {len(points)} bias points", flush=True)
    spicerun.run(bias_deck(header, cells, temperature, points, vectors), folder, "bias")
    sources = {"pair_p": ([], []), "pair_n": ([], []), "tap": ([], [])}
    for index in range(len(points)):
        noise_at, columns = _read_spectrum(folder / f"bias_{index:02d}.txt", 1 + len(vectors))
        positive = sum(column ** 2 for column in columns[1:1 + len(drains_p)])
        negative = sum(column ** 2 for column in columns[1 + len(drains_p):])
        rest = np.maximum(columns[0] ** 2 - positive - negative, 0.0)
        for name, density in (("pair_p", positive), ("pair_n", negative), ("tap", rest)):
            white, flicker = white_and_flicker(noise_at, density)
            sources[name][0].append(white)
            sources[name][1].append(flicker)

    # Weight each source by its sensitivity over the cycle
    tank_isf = fourier_fit(tank_x, tank_g)
    tap_isf = fourier_fit(tap_x, tap_g, harmonics=3)
    sensitivity = {"pair_p": tank_isf(phases), "pair_n": tank_isf(phases + np.pi), "tap": tap_isf(phases)}
    terms = {name: cyclostationary_terms(sensitivity[name], *sources[name]) for name in sources}
    differential = tank_isf(phases) - tank_isf(phases + np.pi)
    terms["tank"] = (float(np.mean(differential ** 2)) * tank_current, 0.0)

    # Fit Leeson's equation to the sum
    white = sum(term[0] for term in terms.values())
    flicker = sum(term[1] for term in terms.values())
    power = (amplitude / math.sqrt(2)) ** 2 / r_tank
    factor, corner = fit_leeson(white, flicker, f0, q, power, temperature)
    print(f"noise: Q {q:.2f} and loop gain {start_gain:.2f} at {f_open / 1e9:.4f} GHz, tank {r_tank:.0f} ohm, "
          f"F {factor:.2f}, 1/f^3 corner {corner / 1e3:.0f} kHz", flush=True)
    tap_mean = float(np.mean(tap_isf(np.linspace(0, 2 * np.pi, 64, endpoint=False)))) / (2 * np.pi)
    print(f"noise: tap pushing {pushing * 1e-9:.2f} MHz/mA from a steady {PUSH_CURRENT * 1e6:.0f} uA, "
          f"{tap_mean * 1e-9:.2f} MHz/mA from the kicks' mean", flush=True)
    return {
        "f0_hz": f0, "q": q, "f_open_hz": f_open, "r_tank_ohm": r_tank, "power_w": power,
        "amplitude_v": amplitude, "factor": factor, "corner_hz": corner, "white": white, "flicker": flicker,
        "terms": terms, "tank_isf": (tank_x, tank_g), "tap_isf": (tap_x, tap_g),
        "gate_noise": (gate_frequency, gate_density ** 2),
        "pushing_hz_per_a": pushing, "isf_pushing_hz_per_a": tap_mean, "start_gain": start_gain,
    }


def _read_ac(path):
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"{path}: no such file")
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] != 6 or not np.all(np.isfinite(table)):
        raise RuntimeError(f"{path}: expected two complex vectors in 6 finite columns")
    return table[:, 0], (table[:, 1], table[:, 2], table[:, 4], table[:, 5])


def pump_noise(folder, trim, temperature, hold_v=CP_HOLD_V):
    """Pump current noise at the trim code, the detector's overlap pulse and its input gate's edge jitter."""
    folder = Path(folder)
    header, cells = spicerun.header_and_netlist()
    print(f"noise: pump at trim {trim}, detector pulse and input gate", flush=True)
    log = spicerun.run(pump_deck(header, cells, temperature, trim, hold_v), folder, "pump")
    figures = spicerun.measures(log, ("reset_pulse", "ref_slope", "gate_current", "gate_white"))
    frequency, (density,) = _read_spectrum(folder / "pump_noise.txt", 1)
    white, flicker = white_and_flicker(frequency, density ** 2)
    pulse = figures["reset_pulse"]
    if not 10e-12 < pulse < 2e-9:
        raise RuntimeError(f"detector overlap pulse of {pulse:.3e} s is not plausible")
    gate_sigma = edge_jitter(figures["gate_white"], figures["gate_current"], figures["ref_slope"])
    return {"white": white, "flicker": flicker, "reset_pulse_s": pulse, "gate_jitter_s": gate_sigma}


def _source_name(parameters):
    source = parameters.get("source") if isinstance(parameters, dict) else getattr(parameters, "source", None)
    return str(source) if source else "loop values given by the caller"


def write_table(folder, offsets, total_dbc, free_dbc, by_source, run):
    """phase_noise.csv with L(f) by source, and phase_noise.json naming the run."""
    names = list(by_source)
    np.savetxt(Path(folder) / "phase_noise.csv",
               np.column_stack([offsets, total_dbc, free_dbc] + [by_source[name] for name in names]),
               delimiter=",", header=",".join(["offset_hz", "total", "free_running"] + names), comments="")
    (Path(folder) / "phase_noise.json").write_text(json.dumps(run, indent=1) + "\n")


def budget(folder, parameters, band, vctl, temperature, trim):
    """Closed-loop phase noise by source and the integrated jitter, from simulated sensitivities and device noise.

    parameters gives the loop at this operating point through noise_inputs(band, vctl, temperature,
    trim), or as attributes or keys: f_ref_hz, icp_a, kvco_hz_per_v, r_ohm, c1_f, c2_f, alpha,
    tau_s, and optionally divide, delay_s and reset_pulse_s (measured here when absent or zero).
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    loop = _loop_values(parameters, band, vctl, temperature, trim)
    kelvin = temperature + 273.15
    offsets = OFFSETS

    # Run the oscillator, pump and divider decks
    oscillator = oscillator_noise(folder / "oscillator", band, vctl, temperature)
    pump = pump_noise(folder / "pump", trim, temperature, hold_v=vctl)
    divider = divider_noise(folder / "divider", temperature)
    pulse = loop["reset_pulse_s"] or pump["reset_pulse_s"]
    duty = pulse * loop["f_ref_hz"]

    # Gather the input densities
    free = leeson(offsets, oscillator["f0_hz"], oscillator["q"], oscillator["power_w"], oscillator["factor"],
                  oscillator["corner_hz"], temperature)
    gate_frequency, gate_density = oscillator["gate_noise"]
    edge = edge_density(pump["gate_jitter_s"], loop["f_ref_hz"])
    sources = {
        "oscillator": 2 * 10 ** (free / 10),
        # Both pump currents reach the filter only during the detector's overlap pulse, so white
        # noise scales with the duty and the slow flicker with its square
        "pump": duty * pump["white"] + duty ** 2 * pump["flicker"] / offsets,
        "filter": np.full(offsets.shape, 4 * BOLTZMANN * kelvin * loop["r_ohm"]),
        "gates": np.exp(np.interp(np.log(offsets), np.log(gate_frequency), np.log(gate_density))),
        # Both detector inputs carry the same gate
        "reference": np.full(offsets.shape, 2 * edge),
        "divider": np.full(offsets.shape, edge_density(divider, loop["f_ref_hz"])),
    }
    shaped = closed_loop(offsets, loop, sources)
    carrier = loop["divide"] * loop["f_ref_hz"]

    # Sum and integrate
    total = sum(shaped.values())
    by_source = {name: 10 * np.log10(np.maximum(density, 1e-300) / 2) for name, density in shaped.items()}
    total_dbc = 10 * np.log10(total / 2)
    jitter = jitter_seconds(offsets, total_dbc, carrier)
    write_table(folder, offsets, total_dbc, free, by_source, {
        "corner": os.environ.get("SIGNOFF_CORNER", "unknown"), "band": band, "vctl_v": vctl,
        "temperature_c": temperature, "trim": trim, "loop": _source_name(parameters),
        "jitter_ps": jitter * 1e12})
    jitter_by_source = {}
    for name, density in shaped.items():
        if np.all(density == 0):
            jitter_by_source[name] = 0.0
        else:
            jitter_by_source[name] = jitter_seconds(offsets, 10 * np.log10(np.maximum(density, 1e-300) / 2),
                                                    carrier) * 1e12
    return {
        "jitter_ps": jitter * 1e12,
        "offsets_hz": offsets,
        "total_dbc_hz": total_dbc,
        "by_source": by_source,
        "jitter_by_source_ps": jitter_by_source,
        "free_running_dbc_hz": free,
        "free_running_1mhz_dbc_hz": float(leeson([1e6], oscillator["f0_hz"], oscillator["q"], oscillator["power_w"],
                                                 oscillator["factor"], oscillator["corner_hz"], temperature)[0]),
        "q": oscillator["q"],
        "factor": oscillator["factor"],
        "corner_hz": oscillator["corner_hz"],
        "power_w": oscillator["power_w"],
        "f0_hz": oscillator["f0_hz"],
        "tank_ohm": oscillator["r_tank_ohm"],
        "reset_pulse_s": pulse,
        "gate_jitter_s": pump["gate_jitter_s"],
        "divider_jitter_s": divider,
        "pump_white_a2_hz": pump["white"],
        "pump_flicker_a2": pump["flicker"],
        "oscillator_terms": oscillator["terms"],
        "tank_isf": oscillator["tank_isf"],
        "tap_isf": oscillator["tap_isf"],
        "pushing_hz_per_a": oscillator["pushing_hz_per_a"],
        "isf_pushing_hz_per_a": oscillator["isf_pushing_hz_per_a"],
        "start_gain": oscillator["start_gain"],
    }


# The bench's own runs use the architecture's loop targets and the first cut's gate network
# (20 kohm with 2.6 pF couplers), not measured values.
NOMINAL_LOOP = {
    "source": "the architecture's loop targets", "f_ref_hz": F_REF, "icp_a": 200e-6, "kvco_hz_per_v": 245e6,
    "r_ohm": 8.5e3, "c1_f": 45e-12, "c2_f": 1.9e-12, "alpha": 0.2, "tau_s": 65e-9, "divide": 32, "delay_s": 5e-9,
}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27"))
    band, vctl, trim = 8, 0.9, 0
    print(f"noise: corner {os.environ.get('SIGNOFF_CORNER', 'unknown')}, "
          f"{os.environ.get('SIGNOFF_VDD', '?')} V, {temperature:g} C, band {band}, vctl {vctl} V, trim {trim}",
          flush=True)
    print("noise: loop values are the architecture's targets, not measured ones", flush=True)
    print("noise: every figure is a model estimate from simulated sensitivities and device noise", flush=True)

    # Run the budget
    result = budget(folder, NOMINAL_LOOP, band, vctl, temperature, trim)
    for name, value in result["jitter_by_source_ps"].items():
        print(f"noise: {name} {value:.4f} ps", flush=True)
    print(f"start_gain = {result['start_gain']:.3f}")
    print(f"q = {result['q']:.3f}")
    print(f"leeson_factor = {result['factor']:.3f}")
    print(f"flicker_corner_khz = {result['corner_hz'] / 1e3:.1f}")
    print(f"carrier_dbm = {10 * math.log10(result['power_w'] / 1e-3):.2f}")
    print(f"free_running_1mhz_dbc_hz = {result['free_running_1mhz_dbc_hz']:.2f}")
    print(f"reset_pulse_ps = {result['reset_pulse_s'] * 1e12:.1f}")
    print(f"tap_pushing_mhz_per_ma = {result['pushing_hz_per_a'] * 1e-9:.3f}")
    print(f"tap_isf_mean_mhz_per_ma = {result['isf_pushing_hz_per_a'] * 1e-9:.3f}")
    print(f"jitter_ps = {result['jitter_ps']:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"noise: failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
