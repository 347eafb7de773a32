"""Datasheet plots from bench runs"""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def find_one(build, pattern):
    found = sorted(Path(build).glob(pattern))
    if not found:
        raise FileNotFoundError(f"no {pattern} under {build}; run the bench first")
    return found[-1]


def lock_transient(trajectory, out):
    data = np.genfromtxt(trajectory, delimiter=",", names=True)
    time_us = data["t_ref_s"] * 1e6

    # Draw vctl and phase error against time
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5), dpi=100)
    upper.plot(time_us, data["vctl_v"], color="tab:blue")
    upper.set_ylabel("vctl (V)")
    upper.grid(True, alpha=0.3)
    lower.plot(time_us, data["phase_error_s"] * 1e12, ".", markersize=3, color="tab:red")
    lower.axhline(25, color="gray", linewidth=0.8, linestyle="--")
    lower.axhline(-25, color="gray", linewidth=0.8, linestyle="--")
    lower.set_ylabel("t_fb - t_ref (ps)")
    lower.set_xlabel("time (us)")
    lower.grid(True, alpha=0.3)
    upper.set_title("Lock from a 300 ps step on transistors, extracted bank, tt")
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def tuning_curves(table, out, where="tt, 27 C"):
    curves = {}
    with open(table, newline="") as stream:
        for row in csv.DictReader(stream):
            curves.setdefault(int(row["code"]), []).append((float(row["vctl_v"]), float(row["frequency_hz"])))
    if not curves:
        raise ValueError(f"{table} holds no tuning points")

    # Draw one curve per code
    figure, axes = plt.subplots(figsize=(6, 4.5), dpi=100)
    colours = plt.cm.viridis(np.linspace(0, 1, 16))
    for code, points in sorted(curves.items()):
        points.sort()
        volts, hertz = zip(*points)
        axes.plot(volts, np.array(hertz) / 1e9, color=colours[code], label=str(code))
    axes.axhspan(3.9, 4.1, color="gray", alpha=0.15)
    axes.set_xlabel("vctl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"Tuning curves by band code, extracted bank, {where}")
    axes.legend(title="code", ncol=4, fontsize=7)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main(build="build/signoff", out="doc/plots"):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    print("plots: lock transient", flush=True)
    lock_transient(find_one(build, "*sim.loop*/spec/loop/tt/trajectory.csv"), out / "lock_transient_tt.png")
    print("plots: tuning curves", flush=True)
    tuning_curves(find_one(build, "*sim.vco*/spec/vco/tt_temp_27*/vco_table.csv"), out / "tuning_curves_tt.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
