"""Hold run plot"""

import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from model import hold  # noqa: E402

WINDOW = (0.4, 1.4)


def margin(run):
    """Distance from the run's vctl range to the nearer window edge."""
    return min(run.vctl_min - WINDOW[0], WINDOW[1] - run.vctl_max)


def worst(runs):
    """The held run nearest a window edge; a run whose calibration failed was never held."""
    held = [run for run in runs if not run.cal_fail]
    if not held:
        raise ValueError("no hold runs to choose from")
    for run in held:
        if len(run.trace) < 2:
            raise ValueError(f"hold run at {run.target / 1e9:.1f} GHz on code {run.band} has no trace")
    return min(held, key=margin)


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


def runs_path(location):
    """The hold runs file in a model bench's run folder, or the file itself."""
    location = Path(location)
    return location if location.suffix == ".json" else location / hold.RUNS_FILE


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m model.hold_plot MODEL_RUN_FOLDER OUT.png", file=sys.stderr)
        return 2
    location, out = argv
    try:
        source, runs = hold.load_runs(runs_path(location))
        run = worst(runs)
    except ValueError as error:
        print(f"hold_plot: failed: {error}", file=sys.stderr)
        return 1
    print(f"hold_plot: {len(runs)} hold runs from {runs_path(location)}", flush=True)
    print(f"hold_plot: worst margin {margin(run):.3f} V at {run.target / 1e9:.1f} GHz, code {run.band}, "
          f"searched at {run.start:g} C", flush=True)
    plot(run, source, Path(out))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
