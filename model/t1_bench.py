"""Varactor gate settling after a control step"""

import os
import sys
from pathlib import Path

import numpy as np
from scipy import optimize

from model import spicerun, vco_bench

CODE = 7
BIASES = (0.7, 1.2)
STEP_V = 20e-3
# At tt and 1.2 V, 5 ps read the ratio 0.0026 below 2.5 ps (1.0034 against 1.0060) and took 0.6 of
# the CPU time; 6.25 ps read it 0.0068 below. At ss and 1.2 V, 5 ps read it as 2.5 ps did (0.9913).
TIME_STEP = 5e-12
# A step at 25 ns read the ratio 0.0011 higher at tt and 0.0023 higher at ss and 1.2 V, since the
# frequency still drifts by some kHz there.
START = 40e-9
EARLY = 10e-9
LATE = 300e-9
RISES = 9
PROBE_STEP = 10e-12
PROBE_SETTLE = 8e-9
CTAP_RANGE = (0.3, 1.5)


def started_lines(header, netlist, temperature=None):
    """vco_bench's oscillator lines with the tail node's start as the parameter ctap_start."""
    lines = vco_bench.oscillator_lines(header, netlist, temperature)
    starts = [index for index, line in enumerate(lines) if line.startswith(".ic ")]
    if len(starts) != 1 or lines[starts[0]] != f".ic v(xvco.ctap)={vco_bench.CTAP_START}":
        raise RuntimeError("the oscillator lines no longer start the tail node alone")
    lines[starts[0]:starts[0] + 1] = [f".param ctap_start={vco_bench.CTAP_START}", ".ic v(xvco.ctap)={ctap_start}"]
    return lines


def probe_lines(name, settle=PROBE_SETTLE, step=PROBE_STEP, rises=RISES):
    """Control lines that find the tail node's running level from a short run and start the next run there.

    The running level lies up to 160 mV from CTAP_START (0.725 V at tt, 0.69 V at ff, 0.96 V at ff
    and 125 C), and from the fixed start the oscillator drifts for well over 100 ns. At tt and 1.2 V
    the frequency rose 260 kHz between 15 and 300 ns after the step, against 55 kHz from the running
    level, and the ratio read 1.070 against 1.006. At ff and 0.7 V this bench reads 1.072, where the
    fixed start at 2.5 ps read 1.222.
    """
    return [
        f"alterparam ctap_start={vco_bench.CTAP_START}",
        "reset",
        f"tran {step:.6g} {settle + 2.5e-9:.6g} 0 {step:.6g}",
        f"meas tran {name}_from when v(tank_p)=v(tank_n) rise=1 td={settle:.6g}",
        f"meas tran {name}_to when v(tank_p)=v(tank_n) rise={rises} td={settle:.6g}",
        f"meas tran {name} avg v(xvco.ctap) from=$&{name}_from to=$&{name}_to",
        f"print {name}",
        f"alterparam ctap_start=$&{name}",
    ]


def check_start(figures, name):
    """The running tail level that a probe printed, which must lie in CTAP_RANGE."""
    if name not in figures:
        raise RuntimeError(f"no {name} in the log")
    level = figures[name]
    if not CTAP_RANGE[0] < level < CTAP_RANGE[1]:
        raise RuntimeError(f"{name} of {level:.4f} V is no running tail level")
    return level


def windows(start=START):
    """Start of each frequency window: before the step, EARLY after it and LATE after it."""
    return {"base": start - 3e-9, "early": start + EARLY - 1e-9, "late": start + LATE - 1e-9}


def step_deck(header, netlist, vctl, wave, temperature=None):
    """yc_vco at CODE with vctl stepped by STEP_V at START, its tank voltage written to the file wave."""
    bits = " ".join(f"bit{bit}={CODE >> bit & 1}" for bit in range(4))
    stop = START + LATE + 2e-9
    lines = ["* varactor gate settling"] + started_lines(header, netlist, temperature) + [
        f".param {bits}",
        f"vctl vctl 0 pwl(0 {vctl:.6g} {START:.6e} {vctl:.6g} {START + 100e-12:.6e} {vctl + STEP_V:.6g})",
        "* The tank's differential voltage as a node of its own, for its crossings",
        "btank tank_d 0 v=v(tank_p)-v(tank_n)",
        ".control",
        "set num_threads=1",
        "set numdgt=12",
        "save v(tank_d) v(tank_p) v(tank_n) v(xvco.ctap)",
    ]
    lines += probe_lines("ctap_run")
    lines += [
        "reset",
        f"tran {TIME_STEP:.6g} {stop:.6e} 0 {TIME_STEP:.6g}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {wave} v(tank_d)",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def read_wave(path):
    """(time, v(tank_d)) from a wrdata file with one time column and the names on its first line."""
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"{path}: no such file")
    with open(path) as handle:
        names = handle.readline().split()
        if names != ["time", "v(tank_d)"]:
            raise RuntimeError(f"{path}: columns {' '.join(names) or 'none'}, expected time v(tank_d)")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise RuntimeError(f"{path}: {error}") from error
    if data.shape[1] != 2 or data.shape[0] < 4:
        raise RuntimeError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise RuntimeError(f"{path}: time does not rise or a value is not finite")
    return data[:, 0], data[:, 1]


def rising_crossings(time, value, start, count):
    """The first count rising zero crossings after start.

    Each comes from the cubic through the two samples on either side. ngspice's measures interpolate
    linearly, which at a 5 ps step put about 10 kHz of jitter on 8 periods of the tank; the cubic
    left under 1 kHz.
    """
    found = []
    for index in np.flatnonzero((value[:-1] < 0) & (value[1:] >= 0)):
        if time[index + 1] <= start:
            continue
        if index < 1 or index + 2 >= len(time):
            raise RuntimeError(f"a crossing at {time[index] * 1e9:.3f} ns lies at the end of the run")
        width = time[index + 1] - time[index]
        places = (time[index - 1:index + 3] - time[index]) / width
        cubic = np.polyfit(places, value[index - 1:index + 3], 3)
        share = optimize.brentq(lambda place: np.polyval(cubic, place), 0.0, 1.0, xtol=1e-12)
        crossing = time[index] + share * width
        if crossing > start:
            found.append(crossing)
        if len(found) == count:
            return np.array(found)
    raise RuntimeError(f"only {len(found)} of {count} rising crossings after {start * 1e9:.3f} ns")


def window_frequency(time, value, start, rises=RISES):
    """The tank's frequency over rises - 1 periods from its first rising crossing after start."""
    crossings = rising_crossings(time, value, start, rises)
    return (rises - 1) / (crossings[-1] - crossings[0])


def step_ratio(base, early, late):
    """Share of the late frequency change that is reached early."""
    change = late - base
    if abs(change) < 1e5:
        raise ValueError(f"the step moved the oscillator by only {change / 1e3:.1f} kHz")
    return (early - base) / change


def worst_ratio(ratios):
    """The ratio furthest below 1 among {vctl: ratio}."""
    if not ratios:
        raise ValueError("no step was run")
    vctl = min(ratios, key=lambda key: ratios[key])
    return vctl, ratios[vctl]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist = spicerun.header_and_netlist()
    print(f"t1: code {CODE}, {STEP_V * 1e3:.0f} mV step, corner {os.environ.get('SIGNOFF_CORNER', 'unknown')}",
          flush=True)

    # Step each bias point
    ratios = {}
    for vctl in BIASES:
        print(f"t1: stepping from {vctl} V", flush=True)
        name = f"step_{vctl:g}v".replace(".", "p")
        wave = f"{name}_tank.txt"
        (folder / wave).unlink(missing_ok=True)
        log = spicerun.run(step_deck(header, netlist, vctl, wave), folder, name)
        level = check_start(spicerun.measures(log), "ctap_run")
        time, value = read_wave(folder / wave)
        figures = {window: window_frequency(time, value, start) for window, start in windows().items()}
        ratios[vctl] = step_ratio(figures["base"], figures["early"], figures["late"])
        change = (figures["late"] - figures["base"]) / STEP_V
        print(f"t1: {vctl} V, tail at {level:.4f} V, K {change / 1e6:.1f} MHz/V, ratio {ratios[vctl]:.4f}",
              flush=True)

    # Report the worst
    vctl, worst = worst_ratio(ratios)
    print(f"t1: worst at {vctl} V", flush=True)
    print(f"t1_step_ratio = {worst:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(spicerun.bench_main("t1", main))
