"""Oscillator frequency against time step"""

import math
import os
import sys
from pathlib import Path

from model import spicerun, vco_bench

CODE = 8
VCTL = 0.9
STEPS = ((5e-12, "5ps"), (2e-12, "2ps"), (1e-12, "1ps"), (0.5e-12, "0p5ps"))


def frequency_at_step(folder, step):
    """Raw frequency of one run, so that the same start and window serve every step."""
    header, netlist = spicerun.header_and_netlist()
    deck = vco_bench.sweep_deck(header, netlist, [(CODE, VCTL)], step)
    name = f"step_{step * 1e12:g}ps".replace(".", "p")
    log = spicerun.run(deck, folder, name)
    rows = vco_bench.parse_points(spicerun.measures(log), [(CODE, VCTL)])
    return rows[0][2]


def convergence(frequencies):
    """|f(1 ps) - f(0.5 ps)| in Hz from {label: Hz}."""
    for label in ("1ps", "0p5ps"):
        if label not in frequencies:
            raise ValueError(f"no run at {label}")
        value = frequencies[label]
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"bad frequency at {label}: {value!r}")
    return abs(frequencies["1ps"] - frequencies["0p5ps"])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"r8: code {CODE} at {VCTL} V, corner {os.environ.get('SIGNOFF_CORNER', 'unknown')}", flush=True)

    # Run each maximum step
    frequencies = {}
    for step, label in STEPS:
        print(f"r8: running at a {step * 1e12:g} ps maximum step", flush=True)
        frequencies[label] = frequency_at_step(folder, step)
        print(f"f_step{label}_ghz = {frequencies[label] / 1e9:.7f}", flush=True)

    # Compare the two finest
    print(f"converge_mhz = {convergence(frequencies) / 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(spicerun.bench_main("r8", main))
