"""Hold run plot"""

import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from model import hold, params  # noqa: E402

WINDOW = (0.4, 1.4)


def margin(run):
    """Distance from the run's vctl range to the nearer window edge."""
    return min(run.vctl_min - WINDOW[0], WINDOW[1] - run.vctl_max)


def worst(runs):
    if not runs:
        raise ValueError("no hold runs to choose from")
    for run in runs:
        if len(run.trace) < 2:
            raise ValueError(f"hold run at {run.target / 1e9:.1f} GHz on code {run.band} has no trace")
    return min(runs, key=margin)


def plot(run, source, out):
    temperature, vctl = np.array(run.trace).T
    figure, axes = plt.subplots(figsize=(6.4, 3.8))
    axes.plot(temperature, vctl, color="tab:blue")
    for edge in WINDOW:
        axes.axhline(edge, color="tab:red", linestyle="--", linewidth=0.8)
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("vctl (V)")
    axes.set_ylim(0.3, 1.5)
    axes.set_title(f"Hold at {run.target / 1e9:.1f} GHz on code {run.band}, searched at {run.start:g} C, "
                   f"trim {run.trim}", fontsize=10)
    figure.text(0.01, 0.01, "\n".join(textwrap.wrap(f"Model, {source}", 120)), fontsize=5)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(out, dpi=110)
    plt.close(figure)


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m model.hold_plot CASE.json OUT.png", file=sys.stderr)
        return 2
    case, out = argv
    parameters = params.LoopParameters.load(case)
    print(f"hold_plot: hold runs on {case}", flush=True)
    runs = hold.hold_runs(parameters, report=lambda line: print(line, flush=True))
    run = worst(runs)
    print(f"hold_plot: worst margin {margin(run):.3f} V at {run.target / 1e9:.1f} GHz, code {run.band}, "
          f"searched at {run.start:g} C", flush=True)
    plot(run, parameters.source, Path(out))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
