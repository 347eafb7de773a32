"""Oscillator frequency against time step"""

import math
import os
import sys
from pathlib import Path

from model import spicerun, vco_bench

CODE = 8
VCTL = 0.9
STEPS = ((5e-12, "5ps"), (2e-12, "2ps"), (1e-12, "1ps"), (0.5e-12, "0p5ps"))


def steps_deck(header, netlist, steps=STEPS):
    """One ngspice session that runs the same point at each maximum step, from the same start and window."""
    lines = ["* oscillator time step"] + vco_bench.oscillator_lines(header, netlist) + [
        "vctl vctl 0 {vctl_v}",
        ".control",
        "set num_threads=1",
        "set numdgt=12",
    ]
    for index, (step, label) in enumerate(steps):
        lines += vco_bench.point_lines(index, CODE, VCTL, step)
        lines.append(f"echo step {label} done")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def frequencies_at_steps(figures, steps=STEPS):
    """{label: Hz} of each run, in the order of steps."""
    rows = vco_bench.parse_points(figures, [(CODE, VCTL)] * len(steps))
    return {label: row[2] for (_, label), row in zip(steps, rows)}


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

    # Run every maximum step in one session
    # Each run loaded the kit's models for about 1 s of the 9 s that the four took at tt.
    header, netlist = spicerun.header_and_netlist()
    print(f"r8: running at {', '.join(f'{step * 1e12:g}' for step, _ in STEPS)} ps maximum steps", flush=True)
    log = spicerun.run(steps_deck(header, netlist), folder, "steps")
    frequencies = frequencies_at_steps(spicerun.measures(log))
    for label, frequency in frequencies.items():
        print(f"f_step{label}_ghz = {frequency / 1e9:.7f}", flush=True)

    # Compare the two finest
    print(f"converge_mhz = {convergence(frequencies) / 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(spicerun.bench_main("r8", main))
