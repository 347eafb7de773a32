"""Varactor gate settling after a control step"""

import os
import sys
from pathlib import Path

from model import spicerun, vco_bench

CODE = 7
BIASES = (0.7, 1.2)
STEP_V = 20e-3
TIME_STEP = 2.5e-12
START = 40e-9
EARLY = 10e-9
LATE = 300e-9
RISES = 9


def step_deck(header, netlist, vctl, temperature=None):
    """yc_vco at CODE with vctl stepped by STEP_V at START, frequency read before, soon after and late."""
    bits = " ".join(f"bit{bit}={CODE >> bit & 1}" for bit in range(4))
    stop = START + LATE + 2e-9
    windows = {"base": START - 3e-9, "early": START + EARLY - 1e-9, "late": START + LATE - 1e-9}
    lines = ["* varactor gate settling"] + vco_bench.oscillator_lines(header, netlist, temperature) + [
        f".param {bits}",
        f"vctl vctl 0 pwl(0 {vctl:.6g} {START:.6e} {vctl:.6g} {START + 100e-12:.6e} {vctl + STEP_V:.6g})",
        "* The tank's differential voltage as a node of its own, for the trig and targ of each span",
        "btank tank_d 0 v=v(tank_p)-v(tank_n)",
        ".control",
        "set num_threads=1",
        "set numdgt=12",
        f"tran {TIME_STEP:.6g} {stop:.6e} 0 {TIME_STEP:.6g}",
    ]
    lines += window_lines(windows)
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def window_lines(windows, rises=RISES):
    """Control lines that print f_NAME, the tank's frequency over rises - 1 periods from each start.

    ngspice keeps a measure to 7 digits, so a crossing time near 340 ns is rounded to 0.1 ps, 170 kHz
    of the frequency over 8 periods; the span itself, measured as trig to targ, keeps 1 fs.
    """
    lines = []
    for name, start in windows.items():
        lines += [
            f"meas tran {name}_span trig v(tank_d) val=0 rise=1 td={start:.6e} "
            f"targ v(tank_d) val=0 rise={rises} td={start:.6e}",
            f"let f_{name} = {rises - 1}/{name}_span",
            f"print f_{name}",
        ]
    return lines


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
        log = spicerun.run(step_deck(header, netlist, vctl), folder, name)
        figures = spicerun.measures(log, required=["f_base", "f_early", "f_late"])
        ratios[vctl] = step_ratio(figures["f_base"], figures["f_early"], figures["f_late"])
        change = (figures["f_late"] - figures["f_base"]) / STEP_V
        print(f"t1: {vctl} V, K {change / 1e6:.1f} MHz/V, ratio {ratios[vctl]:.4f}", flush=True)

    # Report the worst
    vctl, worst = worst_ratio(ratios)
    print(f"t1: worst at {vctl} V", flush=True)
    print(f"t1_step_ratio = {worst:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(spicerun.bench_main("t1", main))
