"""Phase noise plot"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from model import noise  # noqa: E402

RUN = "build/signoff/yardclock.sim.noise/spec/noise/tt/phase_noise.csv"
OUT = "doc/plots/phase_noise_tt.png"
LABELS = {
    "oscillator": "oscillator",
    "pump": "charge pump",
    "filter_resistor": "filter resistor",
    "gate_resistors": "varactor gate resistors",
    "reference_path": "detector inputs and source",
    "divider": "dividers",
}


def read_run(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such run; run `signoff sim signoff/yardclock.toml noise --corner tt` first")
    data = np.genfromtxt(path, delimiter=",", names=True)
    if data.size < 2 or "offset_hz" not in data.dtype.names or "total" not in data.dtype.names:
        raise ValueError(f"{path} holds no phase noise table")
    return data


def draw(data, out, carrier=32 * noise.F_REF):
    offsets = data["offset_hz"]
    figure, axes = plt.subplots(figsize=(6.4, 4.8), dpi=80)

    # Draw each source with its share of the jitter
    for name, label in LABELS.items():
        if name not in data.dtype.names:
            continue
        jitter = noise.jitter_seconds(offsets, data[name], carrier) * 1e12
        axes.semilogx(offsets, data[name], linewidth=1.1, label=f"{label}, {jitter:.2f} ps")
    total = noise.jitter_seconds(offsets, data["total"], carrier) * 1e12
    axes.semilogx(offsets, data["total"], color="black", linewidth=2, label=f"total, {total:.2f} ps")
    axes.semilogx(offsets, data["free_running"], color="gray", linestyle="--", linewidth=1,
                  label="oscillator, free running")

    # Mark the integration band
    axes.axvspan(*noise.BAND, color="gray", alpha=0.08)
    axes.set_xlim(offsets[0], offsets[-1])
    axes.set_ylim(-180, -60)
    axes.set_xlabel("offset from 4 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title("Closed-loop phase noise by source, tt, 27 C (model estimate)", fontsize=10)
    axes.grid(True, which="both", alpha=0.25)
    axes.legend(fontsize=7, loc="lower left", framealpha=0.9)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    figure.text(0.01, 0.01, "Run: the noise bench at tt on the schematic, band 8 at 0.9 V, trim 0, with the "
                "architecture's loop targets.\nJitter is integrated from 10 kHz to 62.5 MHz (shaded).",
                fontsize=7, va="bottom")
    figure.savefig(out)
    plt.close(figure)


def main(run=RUN, out=OUT):
    print(f"noise plot: reading {run}", flush=True)
    data = read_run(run)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    draw(data, out)
    print(f"noise plot: wrote {out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
