"""Oscillator tuning bench"""

import csv
import math
import os
import sys
from pathlib import Path

import numpy as np

from model import spicerun

ROOT = Path(__file__).resolve().parent.parent
CODES = tuple(range(16))
GRID = (0.4, 0.5, 0.75, 1.05, 1.3, 1.4)
WINDOW = (0.4, 1.4)
GAIN_SPAN = (0.45, 1.35)
DRIFT_GRID = (0.3, 0.6, 0.9, 1.2, 1.5)
DRIFT_TEMPS = (-40.0, 125.0)
F_TARGET = 4.0e9
STEP = 1.25e-12
# Trapezoidal integration reads an LC tank slow by (2 pi f h)^2 / 12, 5.3 MHz at 4 GHz and 5 ps, and
# unwarped takes that out. Single periods then scatter by 0.08 MHz at 5 ps, about 2.5 fs an edge, so
# 4 periods read within 0.03 MHz. At tt, 27 C, code 8 and 0.9 V the settled frequency read 0.05 MHz
# below the 1.25 ps run and 0.04 MHz below the 2.5 ps run over the same periods.
TUNING_STEP = 5e-12
STOP = 4.3e-9
SETTLE = 2.8e-9
RISES = 5
KICK = 5e-3
WINDOW_EDGE = 0.5e-9
GROWTH_MIN = 0.95
SESSIONS = 4  # sweeps run as this many ngspice sessions side by side
# Each session spends about 0.8 s of CPU reading the models, more than a 5 ps run, so short sweeps
# are not split further than this.
SESSION_POINTS = 12
CTAP_START = 0.8
F_BOTTOM = 3.9e9
GAIN_OFFSETS = (-0.2, 0.0, 0.3)
GAIN_HALF = 0.025
GATES = ("xvco.xbank.var_p", "xvco.xbank.var_n")


def oscillator_lines(header, netlist, temperature=None):
    """Deck lines up to .control: yc_vco with its bias, divider and buffer loads, kicked at t = 0."""
    # A later .temp overrides the header's own, where .options temp= does not.
    options = None if temperature is None else f".temp {temperature:g}"
    lines = [
        f'.include "{header}"',
        options,
        f'.include "{netlist}"',
        f'.include "{ROOT}/spice/yc_vco.spice"',
        "",
        "* supply, bias and control",
        ".param bit0=0 bit1=0 bit2=0 bit3=0 vctl_v=0.9",
        "vdd vdd 0 {vdd}",
        "xbias vdd 0 nbias pbias ibias_cp ibias_pre yc_bias",
        "xcpload ibias_cp ibias_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "xpreload ibias_pre ibias_pre 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        "vb0 b0 0 {bit0*vdd}",
        "vb1 b1 0 {bit1*vdd}",
        "vb2 b2 0 {bit2*vdd}",
        "vb3 b3 0 {bit3*vdd}",
        "",
        "* oscillator with its divider and buffer loads",
        "xvco vdd 0 vctl b0 b1 b2 b3 pbias tank_p tank_n yc_vco",
        "xdiv vdd 0 tank_p tank_n div2 nbias yc_div2_cml",
        "xtspc div2 0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6",
        "xbuf vdd 0 tank_p tank_n clk_p clk_n nbias yc_outbuf",
        "xpad_p clk_p 0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07",
        "xpad_n clk_n 0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07",
        "",
        "* Start near the running common mode and kick the tank once, below its running amplitude.",
        "* A differential .ic would put a large DC current into the coil at t = 0.",
        f".ic v(xvco.ctap)={CTAP_START}",
        f"ikick tank_p tank_n pulse(0 {KICK:g} 0 10p 10p 40p 1)",
        ".options method=trap",
        "",
    ]
    return [line for line in lines if line is not None]


def point_lines(index, code, vctl, step, timing=(SETTLE, STOP, RISES), prefix=""):
    """Control lines that run one (code, vctl) point and print its frequency, swing growth, level and gate offset.

    prefix is the path of the oscillator's level in the deck (xvco sits under it), and timing
    is (settle, stop, rises) of the run.
    """
    settle, stop, rises = timing
    tank_p, tank_n = f"v({prefix}tank_p)", f"v({prefix}tank_n)"
    lines = [f"alterparam bit{bit}={code >> bit & 1}" for bit in range(4)]
    lines += [
        f"alterparam vctl_v={vctl:.6g}",
        "reset",
        f"tran {step:.6g} {stop:.6g} 0 {step:.6g}",
        f"meas tran t_first when {tank_p}={tank_n} rise=1 td={settle:.6g}",
        f"meas tran t_last when {tank_p}={tank_n} rise={rises} td={settle:.6g}",
        f"meas tran swing pp {tank_p} from={settle:.6g} to={stop:.6g}",
        f"meas tran swing_early pp {tank_p} from={settle:.6g} to={settle + WINDOW_EDGE:.6g}",
        f"meas tran swing_late pp {tank_p} from={stop - WINDOW_EDGE:.6g} to={stop:.6g}",
        f"meas tran level avg {tank_p} from={settle:.6g} to={stop:.6g}",
        f"meas tran gate_p avg v({prefix}{GATES[0]}) from={settle:.6g} to={stop:.6g}",
        f"meas tran gate_n avg v({prefix}{GATES[1]}) from={settle:.6g} to={stop:.6g}",
        f"let f_{index} = {rises - 1}/(t_last-t_first)",
        f"let amp_{index} = swing/2",
        f"let cm_{index} = level",
        f"let gate_{index} = (gate_p+gate_n)/2",
        f"let grow_{index} = swing_late/swing_early",
        f"print f_{index} amp_{index} cm_{index} gate_{index} grow_{index}",
    ]
    return lines


def sweep_deck(header, netlist, points, step, temperature=None):
    """One ngspice session that runs every (code, vctl) point in turn."""
    lines = ["* oscillator sweep"] + oscillator_lines(header, netlist, temperature) + [
        "vctl vctl 0 {vctl_v}",
        ".control",
        "set num_threads=1",
        "set numdgt=12",
    ]
    for index, (code, vctl) in enumerate(points):
        lines += point_lines(index, code, vctl, step)
        lines.append(f"echo point {index} of {len(points)} done")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def unwarped(frequency, step):
    """The tank frequency that trapezoidal integration at a fixed step reads as `frequency`."""
    angle = math.pi * frequency * step
    if not 0 < angle < 0.5:
        raise ValueError(f"a {step * 1e12:g} ps step is too coarse for {frequency / 1e9:.4g} GHz")
    return frequency * math.tan(angle) / angle


def parse_points(figures, points, step=None):
    """Return [(vctl, gate offset, f, amplitude, common mode)] for each point, in order.

    The kick starts the tank below its running amplitude, so a swing that shrinks by more than a
    settling overshoot over the run is a ring-down, and its frequency is not the oscillator's.
    Given the run's fixed step, f is freed of the trapezoidal warp.
    """
    rows = []
    for index, (code, vctl) in enumerate(points):
        names = [f"f_{index}", f"amp_{index}", f"cm_{index}", f"gate_{index}", f"grow_{index}"]
        missing = [name for name in names if name not in figures]
        if missing:
            raise RuntimeError(f"code {code} at {vctl} V: no {', '.join(missing)} in the log")
        frequency = figures[names[0]]
        if not 1e9 < frequency < 10e9:
            raise RuntimeError(f"code {code} at {vctl} V: {frequency:.4g} Hz is no oscillation")
        if figures[names[4]] < GROWTH_MIN:
            raise RuntimeError(f"code {code} at {vctl} V: the swing falls to {figures[names[4]]:.3f} of its "
                               "early value, so the oscillator does not sustain")
        if step is not None:
            frequency = unwarped(frequency, step)
        rows.append((vctl, figures[names[3]], frequency, figures[names[1]], figures[names[2]]))
    return rows


def settled_curve(rows):
    """Return (vctl, f) in rising vctl with each run placed at its settled control voltage.

    The varactor gates sit behind MIM couplers and 1 kohm, and still carry part of the start-up
    step while the frequency is read. A run with gate offset e runs as the settled oscillator
    does at vctl - e.
    """
    if len(rows) < 2:
        raise ValueError(f"a curve needs 2 runs, got {len(rows)}")
    placed = sorted((vctl - offset, frequency) for vctl, offset, frequency, *_ in rows)
    vctl = np.array([point[0] for point in placed])
    frequency = np.array([point[1] for point in placed])
    if np.any(np.diff(vctl) <= 0):
        raise ValueError(f"settled control voltages repeat or cross: {vctl}")
    return vctl, frequency


def interpolate(vctl, frequency, at):
    """Return f at the voltage `at`, linear between neighbours and beyond the ends."""
    vctl = np.asarray(vctl, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    if vctl.size < 2:
        raise ValueError("interpolation needs 2 points")
    upper = int(np.clip(np.searchsorted(vctl, at), 1, vctl.size - 1))
    lower = upper - 1
    slope = (frequency[upper] - frequency[lower]) / (vctl[upper] - vctl[lower])
    return float(frequency[lower] + slope * (at - vctl[lower]))


def crossing_voltage(vctl, frequency, target):
    """Return the control voltage where the curve passes target, interpolated linearly."""
    vctl = np.asarray(vctl, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    if vctl.size < 2 or vctl.shape != frequency.shape:
        raise ValueError("a crossing needs 2 points of matching voltage and frequency")
    for index in range(vctl.size - 1):
        low, high = sorted((frequency[index], frequency[index + 1]))
        if low <= target <= high and frequency[index] != frequency[index + 1]:
            share = (target - frequency[index]) / (frequency[index + 1] - frequency[index])
            return float(vctl[index] + share * (vctl[index + 1] - vctl[index]))
    raise ValueError(f"{target / 1e9:.4f} GHz is outside {frequency.min() / 1e9:.4f} "
                     f"to {frequency.max() / 1e9:.4f} GHz")


def gain_at(vctl, frequency, at):
    """Return df/dvctl in Hz/V at `at` from the segment that holds it."""
    vctl = np.asarray(vctl, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    if not vctl[0] <= at <= vctl[-1]:
        raise ValueError(f"{at} V is outside {vctl[0]} to {vctl[-1]} V")
    upper = int(np.clip(np.searchsorted(vctl, at), 1, vctl.size - 1))
    return float((frequency[upper] - frequency[upper - 1]) / (vctl[upper] - vctl[upper - 1]))


def band_figures(table, codes=CODES, window=WINDOW):
    """Coverage, overlap and band steps from table[(code, vctl)] -> Hz.

    A lower code runs faster. The overlap of codes c and c + 1 is the top of the slower band
    less the bottom of the faster one, as a share of the shift between band centres.
    """
    low, high = window
    grid = {}
    for code in codes:
        voltages = sorted(vctl for entry, vctl in table if entry == code and low <= vctl <= high)
        if not voltages or voltages[0] != low or voltages[-1] != high:
            raise ValueError(f"code {code} lacks runs at both {low} and {high} V")
        grid[code] = [table[(code, vctl)] for vctl in voltages]
    everything = [frequency for values in grid.values() for frequency in values]

    # Overlap and step between neighbours
    overlaps, steps = [], []
    for fast, slow in zip(codes[:-1], codes[1:]):
        step = 0.5 * ((table[(fast, low)] - table[(slow, low)]) + (table[(fast, high)] - table[(slow, high)]))
        if step <= 0:
            raise ValueError(f"code {slow} is not slower than code {fast}")
        overlap = max(grid[slow]) - min(grid[fast])
        overlaps.append(overlap / step)
        steps.append(step)
    return {
        "f_lowest": min(everything),
        "f_highest": max(everything),
        "overlap_steps": min(overlaps),
        "step_min": min(steps),
        "step_max": max(steps),
    }


def gain_figures(table, codes=CODES, span=GAIN_SPAN):
    """Least and greatest |K| in Hz/V over span, from neighbouring grid points of each code."""
    gains = []
    for code in codes:
        voltages = sorted(vctl for entry, vctl in table if entry == code)
        for lower, upper in zip(voltages[:-1], voltages[1:]):
            middle = 0.5 * (lower + upper)
            if span[0] - 1e-9 <= middle <= span[1] + 1e-9:
                gains.append(abs(table[(code, upper)] - table[(code, lower)]) / (upper - lower))
    if not gains:
        raise ValueError(f"no grid segment centred within {span[0]} to {span[1]} V")
    return min(gains), max(gains)


def signed_gain_extreme(table, codes=CODES, window=WINDOW):
    """Largest signed K in Hz/V over the window, and its code, from neighbouring points of each code."""
    best = None
    for code in codes:
        voltages = sorted(vctl for entry, vctl in table if entry == code and window[0] <= vctl <= window[1])
        for lower, upper in zip(voltages[:-1], voltages[1:]):
            gain = (table[(code, upper)] - table[(code, lower)]) / (upper - lower)
            if best is None or gain > best[0]:
                best = (gain, code)
    if best is None:
        raise ValueError(f"no code has 2 points within {window[0]} to {window[1]} V")
    return best


def local_gain(table, code, centre, half=GAIN_HALF):
    """Signed K in Hz/V of one code from the points half a span either side of centre."""
    keys = [(code, round(centre - half, 6)), (code, round(centre + half, 6))]
    missing = [key for key in keys if key not in table]
    if missing:
        raise ValueError(f"code {code}: no run at {', '.join(f'{vctl:.3f} V' for _, vctl in missing)}")
    return (table[keys[1]] - table[keys[0]]) / (2 * half)


def searched_code(frequencies, target=F_TARGET):
    """The code that a binary search from code 8 keeps: the highest code still at or above target."""
    code = 0
    for bit in (8, 4, 2, 1):
        trial = code | bit
        if trial not in frequencies:
            raise ValueError(f"no frequency for code {trial} at Vp")
        if frequencies[trial] >= target:
            code = trial
    return code


def band_end_figures(f_code0, f_code15, step_min):
    """Code 0 at Vp in Hz, and the room left below 3.9 GHz plus the smallest step for code 15, in Hz."""
    if step_min <= 0:
        raise ValueError(f"a band step of {step_min / 1e6:.1f} MHz is not a step")
    return f_code0, F_BOTTOM + step_min - f_code15


def tracking_residual(lock_cold, lock_hot, vp_cold, vp_hot):
    """U, the share of the lock-voltage drift that the preset does not follow."""
    return abs((lock_hot - lock_cold) - (vp_hot - vp_cold))


def preset_deck(header, netlist, temperature=None):
    """Operating point of the preset switched onto the filter, with its gain comparator levels."""
    options = None if temperature is None else f".temp {temperature:g}"
    lines = [
        "* preset voltage",
        f'.include "{header}"',
        options,
        f'.include "{netlist}"',
        "vdd vdd 0 {vdd}",
        "xbias vdd 0 nbias pbias ibias_cp ibias_pre yc_bias",
        "xcpload ibias_cp ibias_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "xpreset vdd 0 vdd vctl vc1 ibias_pre level_low level_high yc_preset",
        "xlpf vctl vc1 vwell 0 yc_lpf",
        ".control",
        "set num_threads=1",
        "op",
        "let vp_v = v(vctl)",
        "let level_low_v = v(level_low)",
        "let level_high_v = v(level_high)",
        "print vp_v level_low_v level_high_v",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(line for line in lines if line is not None)


def preset_levels(folder, temperature=None):
    """(Vp, level_low, level_high) in volts at the corner, or at the temperature given."""
    header, netlist = spicerun.header_and_netlist()
    name = "preset" if temperature is None else f"preset_{temperature:+.0f}c".replace("+", "p").replace("-", "m")
    log = spicerun.run(preset_deck(header, netlist, temperature), folder, name)
    figures = spicerun.measures(log, required=["vp_v", "level_low_v", "level_high_v"])
    return figures["vp_v"], figures["level_low_v"], figures["level_high_v"]


def split_points(points, sessions=SESSIONS):
    """The points in order, in up to `sessions` parts of SESSION_POINTS or more where there are enough."""
    count = max(1, min(sessions, len(points) // SESSION_POINTS))
    size = -(-len(points) // count)
    return [points[start:start + size] for start in range(0, len(points), size)]


def _simulate(folder, points, step, temperature, name, sessions=SESSIONS, unwarp=False):
    """Rows of the points, split in up to `sessions` ngspice sessions side by side (name_0, name_1, ...)."""
    header, netlist = spicerun.header_and_netlist()
    parts = split_points(points, sessions)

    def one(part, part_name):
        log = spicerun.run(sweep_deck(header, netlist, part, step, temperature), folder, part_name)
        return parse_points(spicerun.measures(log), part, step if unwarp else None)

    names = [name] if len(parts) == 1 else [f"{name}_{index}" for index in range(len(parts))]
    return [row for rows in spicerun.side_by_side(list(zip([one] * len(parts), zip(parts, names))))
            for row in rows]


def _settled_table(points, rows, extra):
    """Map each requested point to its settled frequency; extra holds the helper runs."""
    by_code = {}
    for (code, _), row in zip(points + extra, rows):
        by_code.setdefault(code, []).append(row)
    curves = {code: settled_curve(code_rows) for code, code_rows in by_code.items()}
    return {(code, vctl): interpolate(*curves[code], vctl) for code, vctl in points}


def _with_neighbours(points):
    """Add a run 50 mV either side of any code that has fewer than 2 points."""
    counts = {}
    for code, vctl in points:
        counts.setdefault(code, set()).add(vctl)
    extra = []
    for code, voltages in counts.items():
        if len(voltages) < 2:
            vctl = next(iter(voltages))
            extra += [(code, vctl - 0.05), (code, vctl + 0.05)]
    return extra


def measure_frequencies(folder, points, step=STEP, temperature=None, rows_out=None, unwarp=False, name=None):
    """Return {(code, vctl): Hz} at the settled state, run in up to SESSIONS ngspice sessions side by side."""
    points = [(int(code), float(vctl)) for code, vctl in points]
    if not points:
        raise ValueError("no points to measure")
    extra = _with_neighbours(points)
    if name is None:
        name = "sweep" if temperature is None else f"sweep_{temperature:+.0f}c".replace("+", "p").replace("-", "m")
    rows = _simulate(Path(folder), points + extra, step, temperature, name, unwarp=unwarp)
    table = _settled_table(points, rows, extra)
    if rows_out is not None:
        rows_out.extend(zip(points + extra, rows))
    return table


def lock_voltage(folder, code, f_target_hz, step=STEP, temperature=None, grid=DRIFT_GRID, unwarp=False):
    """Return the settled control voltage at which code runs at f_target_hz."""
    table = measure_frequencies(folder, [(code, vctl) for vctl in grid], step, temperature, unwarp=unwarp)
    voltages = sorted(vctl for entry, vctl in table if entry == code)
    return crossing_voltage(voltages, [table[(code, vctl)] for vctl in voltages], f_target_hz)


def _curve(table, code):
    voltages = sorted(vctl for entry, vctl in table if entry == code)
    return np.array(voltages), np.array([table[(code, vctl)] for vctl in voltages])


def lock_code(table, target=F_TARGET, centre=0.9):
    """The code whose lock voltage for target lies nearest the window centre."""
    best = None
    for code in sorted({code for code, _ in table}):
        try:
            vctl = crossing_voltage(*_curve(table, code), target)
        except ValueError:
            continue
        if best is None or abs(vctl - centre) < abs(best[1] - centre):
            best = (code, vctl)
    if best is None:
        raise ValueError(f"no code reaches {target / 1e9:.3f} GHz")
    return best


def write_table(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "vctl_v", "frequency_hz", "gate_offset_v", "amplitude_v", "common_mode_v"])
        for (code, vctl), (_, offset, frequency, amplitude, level) in rows:
            writer.writerow([code, f"{vctl:.4f}", f"{frequency:.6f}", f"{offset:.5f}",
                             f"{amplitude:.4f}", f"{level:.4f}"])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    # signoff starts the loop bench only after the benches of the rows before it, this one among them,
    # so its runs take free cores first, as the loop's do
    spicerun.take_slots_first()
    print(f"vco: corner {os.environ.get('SIGNOFF_CORNER', 'unknown')}, "
          f"{os.environ.get('SIGNOFF_VDD', '?')} V, {os.environ.get('SIGNOFF_TEMP', '?')} C", flush=True)

    # Find the preset voltage and levels
    vp, level_low, level_high = preset_levels(folder)
    print(f"vco: Vp {vp:.4f} V, levels {level_low:.4f} and {level_high:.4f} V", flush=True)

    # Sweep every code over the window, and the band ends at Vp
    points = [(code, vctl) for code in CODES for vctl in GRID] + [(0, vp), (15, vp)]
    print(f"vco: running {len(points)} points in {SESSIONS} sessions side by side", flush=True)
    rows = []
    table = measure_frequencies(folder, points, TUNING_STEP, rows_out=rows, unwarp=True)
    write_table(folder / "vco_table.csv", rows)
    grid = {key: value for key, value in table.items() if key[1] in GRID}

    # Coverage, overlap and gain
    bands = band_figures(grid)
    k_least, k_peak = gain_figures(grid)
    k_fold, fold_code = signed_gain_extreme(grid)
    print(f"f_lowest_ghz = {bands['f_lowest'] / 1e9:.5f}")
    print(f"f_highest_ghz = {bands['f_highest'] / 1e9:.5f}")
    print(f"overlap_steps = {bands['overlap_steps']:.4f}")
    print(f"step_min_mhz = {bands['step_min'] / 1e6:.3f}")
    print(f"step_max_mhz = {bands['step_max'] / 1e6:.3f}")
    print(f"k_least_mhz_per_v = {k_least / 1e6:.2f}")
    print(f"k_peak_mhz_per_v = {k_peak / 1e6:.2f}")
    print(f"vco: least negative K is on code {fold_code}", flush=True)
    print(f"k_max_mhz_per_v = {k_fold / 1e6:.2f}")
    for code in CODES:
        vctl, frequency = _curve(grid, code)
        try:
            at = crossing_voltage(vctl, frequency, F_TARGET)
        except ValueError:
            print(f"vco: code {code} does not reach {F_TARGET / 1e9:.1f} GHz within the window", flush=True)
            continue
        print(f"k_code{code}_mhz_per_v = {abs(gain_at(vctl, frequency, at)) / 1e6:.2f}")

    # Band ends at Vp
    f_code0, margin = band_end_figures(table[(0, vp)], table[(15, vp)], bands["step_min"])
    print(f"vp_v = {vp:.4f}")
    print(f"level_low_v = {level_low:.4f}")
    print(f"level_high_v = {level_high:.4f}")
    print(f"f_code0_vp_ghz = {f_code0 / 1e9:.5f}")
    print(f"f_code15_vp_ghz = {table[(15, vp)] / 1e9:.5f}")
    print(f"code15_margin_mhz = {margin / 1e6:.3f}")
    sys.stdout.flush()

    # Gain about Vp on the searched code
    at_vp = {code: interpolate(*_curve(grid, code), vp) for code in CODES}
    at_vp.update({0: table[(0, vp)], 15: table[(15, vp)]})
    searched = searched_code(at_vp)
    print(f"vco: the search keeps code {searched} at Vp", flush=True)
    centres = [round(vp + offset, 6) for offset in GAIN_OFFSETS]
    near = [(searched, round(centre + sign * GAIN_HALF, 6)) for centre in centres for sign in (-1, 1)]
    near_table = measure_frequencies(folder, near, TUNING_STEP, unwarp=True, name="near")
    gains = [local_gain(near_table, searched, centre) for centre in centres]
    print(f"search_code = {searched}")
    for name, gain in zip(("k_below", "k_at_vp", "k_above"), gains):
        print(f"{name}_mhz_per_v = {abs(gain) / 1e6:.2f}")
    print(f"k_below_ratio = {gains[0] / gains[1]:.4f}")
    print(f"k_above_ratio = {gains[2] / gains[1]:.4f}")
    sys.stdout.flush()

    # Pick the 27 C lock code near the code found here
    here_code, here_vctl = lock_code(grid)
    print(f"vco: code {here_code} locks at {here_vctl:.4f} V here", flush=True)
    nearby = [code for code in CODES if abs(code - here_code) <= 2]
    room = measure_frequencies(folder, [(code, vctl) for code in nearby for vctl in (0.75, 1.05)],
                               TUNING_STEP, temperature=27.0, unwarp=True)
    code, room_vctl = lock_code(room)
    print(f"vco: code {code} locks at {room_vctl:.4f} V at 27 C", flush=True)

    # Lock voltage and Vp at both temperature ends
    ends, presets = {}, {}
    for end in DRIFT_TEMPS:
        ends[end] = lock_voltage(folder, code, F_TARGET, TUNING_STEP, temperature=end, unwarp=True)
        presets[end] = preset_levels(folder, end)[0]
        print(f"vco: code {code} locks at {ends[end]:.4f} V at {end:g} C, Vp {presets[end]:.4f} V", flush=True)
    cold, hot = DRIFT_TEMPS
    print(f"lock_code = {code}")
    print(f"lock_27c_v = {room_vctl:.4f}")
    print(f"lock_cold_v = {ends[cold]:.4f}")
    print(f"lock_hot_v = {ends[hot]:.4f}")
    print(f"vp_cold_v = {presets[cold]:.4f}")
    print(f"vp_hot_v = {presets[hot]:.4f}")
    print(f"s_drift_v = {abs(ends[hot] - ends[cold]):.4f}")
    print(f"u_residual_v = {tracking_residual(ends[cold], ends[hot], presets[cold], presets[hot]):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(spicerun.bench_main("vco", main))
