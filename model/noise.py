"""Phase noise budget"""

import json
import math
import os
import sys
from pathlib import Path

import numpy as np

from model import linear, netlist, spicerun, waveform
from model import noise_decks as decks

ROOT = Path(__file__).resolve().parent.parent
BOLTZMANN = 1.380649e-23
BAND = (10e3, 62.5e6)
OFFSETS = np.logspace(3, 8, 201)

# Impulse sensitivity fit
ISF_HARMONICS = 7
ISF_MIN_HARMONICS = 3

# Spectrum fit
FLICKER_AT = 1e5
WHITE_AT = 1e9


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
    return start + np.arange(count) * (gap_cycles + decks.SWEEP_CYCLES / count) * period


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
              alpha=0.0, tau_s=0.0, r3_ohm=0.0, cw_f=0.0):
    """Open-loop gain G(j 2 pi f) of the charge-pump loop, with R3 to the wells and the varactor gate doublet."""
    s = 2j * np.pi * np.asarray(offsets, dtype=float)
    filter_impedance = 1 / (s * linear.well_capacitance_ratio(offsets, r_ohm, c1_f, c2_f, r3_ohm, cw_f))
    doublet = (1 + s * tau_s * (1 - alpha)) / (1 + s * tau_s)
    return icp_a * filter_impedance * kvco_hz_per_v * doublet * np.exp(-s * delay_s) / (divide * s)


def _loop_values(parameters, band, vctl, temperature, trim):
    method = getattr(parameters, "noise_inputs", None)
    source = method(band, vctl, temperature, trim) if callable(method) else parameters
    values = {}
    for name, default in (("f_ref_hz", None), ("icp_a", None), ("kvco_hz_per_v", None), ("r_ohm", None),
                          ("c1_f", None), ("c2_f", None), ("alpha", None), ("tau_s", None),
                          ("divide", 32), ("delay_s", 5e-9), ("reset_pulse_s", 0.0), ("r3_ohm", 0.0),
                          ("cw_f", 0.0)):
        if isinstance(source, dict):
            value = source.get(name, default)
        else:
            value = getattr(source, name, default)
        if value is None:
            raise KeyError(f"loop parameters lack {name}")
        value = float(value)
        if not math.isfinite(value) or value < 0 or (
                value == 0 and name not in ("alpha", "tau_s", "delay_s", "reset_pulse_s", "r3_ohm", "cw_f")):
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
    r3, well = loop.get("r3_ohm", 0.0), loop.get("cw_f", 0.0)
    gain = loop_gain(offsets, loop["icp_a"], loop["kvco_hz_per_v"], loop["r_ohm"], loop["c1_f"], loop["c2_f"],
                     loop["divide"], loop["delay_s"], loop["alpha"], loop["tau_s"], r3, well)
    s = 2j * np.pi * offsets
    high_pass = np.abs(1 / (1 + gain)) ** 2
    low_pass = np.abs(gain / (1 + gain)) ** 2
    doublet = (1 + s * loop["tau_s"] * (1 - loop["alpha"])) / (1 + s * loop["tau_s"])
    tuning = np.abs(2 * np.pi * loop["kvco_hz_per_v"] * doublet / s) ** 2
    r, c1, c2 = loop["r_ohm"], loop["c1_f"], loop["c2_f"]
    filter_impedance = 1 / (s * linear.well_capacitance_ratio(offsets, r, c1, c2, r3, well))

    # Each resistor's series noise reaches the wells through the rest of the network
    branch = s * c1 / (1 + s * r * c1)
    beside = s * c2 + s * well / (1 + s * r3 * well)
    resistor_share = np.abs(branch / (branch + beside) / (1 + s * r3 * well)) ** 2
    well_share = np.abs(1 / (1 + s * well * (r3 + 1 / (s * c2 + branch)))) ** 2
    carrier = loop["divide"] * loop["f_ref_hz"]

    # Each of the two varactor gates moves half of K, and their noise is independent
    gate_tuning = 2 * np.abs(2 * np.pi * 0.5 * loop["kvco_hz_per_v"] / s) ** 2
    shaped = {
        "oscillator": sources["oscillator"] * high_pass,
        "pump": sources["pump"] * np.abs(filter_impedance) ** 2 * tuning * high_pass,
        "filter_resistor": sources["filter"] * resistor_share * tuning * high_pass,
        "gate_resistors": sources["gates"] * gate_tuning * high_pass,
        "well_resistor": sources.get("well", np.zeros(offsets.shape)) * well_share * tuning * high_pass,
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




def worst_edge(rise, fall):
    """The larger of the rising and falling edge's jitter."""
    return max(rise, fall)


def divider_noise(folder, temperature):
    """rms edge jitter of the feedback edge from the static inverters along the divider chain."""
    folder = Path(folder)
    header, cells = spicerun.header_and_netlist()
    netlist_text = Path(cells).read_text()
    stages = [decks.inverter(netlist_text, cell, node) for cell, node, _ in decks.DIVIDER_STAGES]
    print(f"noise: divider chain, {len(stages)} inverter stages", flush=True)
    log = spicerun.run(decks.divider_deck(header, cells, temperature, stages), folder, "divider")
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
    core_text, _, core_names = decks.open_core(netlist_text)
    level_open, core_instance = decks.open_level(level_text)

    # Write fixed-width resistors as the general model
    noisy_text = netlist.noisy_resistors(netlist_text)
    noisy_cells = cells
    if noisy_text.splitlines() != netlist_text.splitlines():
        folder.mkdir(parents=True, exist_ok=True)
        noisy_cells = folder / "cells_noisy.spice"
        noisy_cells.write_text(noisy_text)
        print(f"noise: fixed-width resistors written as the general model in {noisy_cells.name}", flush=True)

    # Open the loop for Q, the tank resistance and the stationary tank noise
    print("noise: opened oscillator AC and noise", flush=True)
    open_vectors = [decks.noise_vector(f"xb.{core_instance}", name, decks.device_model(netlist_text, name))
                    for name in core_names]
    resistors = netlist.gate_resistors(noisy_text)
    gate_node = resistors[0][0]
    gate_vectors = [f"onoise_r.xref.xbank.{name}.{part}" for node, name in resistors if node == gate_node
                    for part in ("rbody", "rhead")]
    deck = decks.open_deck(header, noisy_cells, temperature, band, vctl, core_text + "\n" + level_open,
                           open_vectors, gate_node, gate_vectors)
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
    free_runs = ((0, "free", 0.0), (0, "pushed", decks.PUSH_CURRENT))
    spicerun.run(decks.kick_deck(header, cells, band, vctl, temperature, [], [], decks.FIRST_KICK, runs=free_runs),
                 folder, "free")
    time_free, free = waveform.read_wrdata(folder / "kick_free.txt", 4)
    time_pushed, pushed = waveform.read_wrdata(folder / "kick_pushed.txt", 4)
    running = rising_crossings(time_free, free[0] - free[1])
    running = running[running > decks.FIRST_KICK / 2]
    decay = amplitude_ratio(time_free, free[0] - free[1], 0.75 * decks.FIRST_KICK, decks.FIRST_KICK)
    if running.size < 4 or decay < 0.75:
        raise RuntimeError(f"the oscillator does not sustain oscillation at band {band} and {vctl} V: "
                           f"its amplitude falls to {decay:.2f} of itself in {decks.FIRST_KICK / 4 * 1e9:.1f} ns")
    period = float(np.mean(np.diff(running[-4:])))

    # Push the tap with a steady current to check the tap sensitivity's mean
    moved = rising_crossings(time_pushed, pushed[0] - pushed[1])
    moved = moved[moved > decks.FIRST_KICK / 2]
    if moved.size < 4:
        raise RuntimeError("the pushed run does not oscillate")
    pushing = (1 / np.mean(np.diff(moved)) - 1 / np.mean(np.diff(running))) / decks.PUSH_CURRENT

    # Kick the running oscillator, stepping through the cycle
    tank_kicks = kick_times(decks.FIRST_KICK, period, decks.TANK_KICKS, decks.KICK_GAP_CYCLES)
    tap_start = tank_kicks[-1] + (decks.KICK_GAP_CYCLES + 1) * period
    tap_kicks = kick_times(tap_start, period, decks.TAP_KICKS, decks.KICK_GAP_CYCLES)
    stop = tap_kicks[-1] + (decks.KICK_GAP_CYCLES + 1) * period
    print(f"noise: kicking the oscillator {decks.TANK_KICKS + decks.TAP_KICKS} times in each of two runs", flush=True)
    spicerun.run(decks.kick_deck(header, cells, band, vctl, temperature, tank_kicks, tap_kicks, stop), folder, "kick")
    time_plus, plus = waveform.read_wrdata(folder / "kick_plus.txt", 4)
    time_minus, minus = waveform.read_wrdata(folder / "kick_minus.txt", 4)
    crossings_plus = rising_crossings(time_plus, plus[0] - plus[1])
    crossings_minus = rising_crossings(time_minus, minus[0] - minus[1])
    kicks = np.concatenate((tank_kicks, tap_kicks))
    charges = np.concatenate((decks.TANK_CHARGE * decks.kick_signs(decks.TANK_KICKS),
                              decks.TAP_CHARGE * decks.kick_signs(decks.TAP_KICKS)))
    x, g = isf_from_runs(crossings_plus, crossings_minus, kicks, charges)
    tank_x, tank_g = x[:decks.TANK_KICKS], g[:decks.TANK_KICKS]
    tap_x, tap_g = x[decks.TANK_KICKS:], g[decks.TANK_KICKS:]

    # Read the free-running cycle before the first kick
    settled = crossings_minus[crossings_minus < decks.FIRST_KICK - period]
    if settled.size < 4:
        raise RuntimeError("the oscillator has not settled before the first kick")
    f0 = 1 / float(np.mean(np.diff(settled[-3:])))
    cycle_start = settled[-2]
    phases, (tank_p, tank_n, tap, _) = _sample_cycle(time_minus, minus, cycle_start, 1 / f0, decks.BIAS_POINTS)
    mask = (time_minus >= cycle_start) & (time_minus <= cycle_start + 1 / f0)
    difference = (minus[0] - minus[1])[mask]
    amplitude = 0.5 * (difference.max() - difference.min())
    print(f"noise: oscillator runs at {f0 / 1e9:.4f} GHz with {amplitude * 1e3:.0f} mV differential amplitude",
          flush=True)

    # Run the core's noise at each bias point
    drains_p, drains_n = decks.pair_sides(netlist_text)
    vectors = [decks.noise_vector("xcore", name, decks.device_model(netlist_text, name))
               for name in drains_p + drains_n]
    points = list(zip(tank_p, tank_n, tap))
    print(f"noise: core noise at {len(points)} bias points", flush=True)
    spicerun.run(decks.bias_deck(header, cells, temperature, points, vectors), folder, "bias")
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
    print(f"noise: tap pushing {pushing * 1e-9:.2f} MHz/mA from a steady {decks.PUSH_CURRENT * 1e6:.0f} uA, "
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


def pump_noise(folder, trim, temperature, hold_v=decks.CP_HOLD_V):
    """Pump current noise at the trim code, the detector's overlap pulse and its input gate's edge jitter."""
    folder = Path(folder)
    header, cells = spicerun.header_and_netlist()
    print(f"noise: pump at trim {trim}, detector pulse and input gate", flush=True)
    log = spicerun.run(decks.pump_deck(header, cells, temperature, trim, hold_v), folder, "pump")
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
        "well": np.full(offsets.shape, 4 * BOLTZMANN * kelvin * loop["r3_ohm"]),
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
    "source": "the architecture's loop targets", "f_ref_hz": decks.F_REF, "icp_a": 200e-6, "kvco_hz_per_v": 245e6,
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
    sys.exit(spicerun.bench_main("noise", main))
