"""Phase noise plot"""

import json
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from model import noise, noise_decks  # noqa: E402

RUN = "build/signoff/yardclock.sim.noise/spec/noise/tt/phase_noise.csv"
OUT = "doc/plots/phase_noise_tt.png"
LABELS = {
    "oscillator": "oscillator",
    "pump": "charge pump",
    "filter_resistor": "filter resistor",
    "gate_resistors": "varactor gate resistors",
    "well_resistor": "well resistor R3",
    "reference_path": "detector inputs and source",
    "divider": "dividers",
}


def read_run(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such run; run the noise bench "
                                "(signoff sim signoff/yardclock.toml noise --corner tt) first")
    data = np.genfromtxt(path, delimiter=",", names=True)
    if data.size < 2 or "offset_hz" not in data.dtype.names or "total" not in data.dtype.names:
        raise ValueError(f"{path} holds no phase noise table")
    return data


def read_description(path):
    """The run named in phase_noise.json beside the table."""
    path = Path(path).with_name("phase_noise.json")
    if not path.is_file():
        raise FileNotFoundError(f"{path}: the table has no description of its run")
    run = json.loads(path.read_text())
    missing = [key for key in ("corner", "band", "vctl_v", "temperature_c", "trim", "loop") if key not in run]
    if missing:
        raise ValueError(f"{path} lacks {', '.join(missing)}")
    return run


def draw(data, run, out, carrier=32 * noise_decks.F_REF):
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
    axes.set_title(f"Closed-loop phase noise by source, {run['corner']}, lock point at {run['temperature_c']:g} C "
                   "(model estimate)", fontsize=10)
    axes.grid(True, which="both", alpha=0.25)
    axes.legend(fontsize=7, loc="lower left", framealpha=0.9)
    note = (f"Process corner {run['corner']}, parameters measured on the extracted bank with the other blocks as "
            f"schematics, lock point on band {run['band']} at {run['vctl_v']:.3f} V and {run['temperature_c']:g} C, "
            f"trim {run['trim']}, from the {run['loop']}. Jitter is integrated from 10 kHz to 62.5 MHz (shaded).")
    lines = textwrap.wrap(note, 110)
    figure.tight_layout(rect=(0, 0.025 * (len(lines) + 1), 1, 1))
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=7, va="bottom")
    figure.savefig(out)
    plt.close(figure)


def main(run=RUN, out=OUT):
    print(f"noise plot: reading {run}", flush=True)
    data = read_run(run)
    description = read_description(run)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    draw(data, description, out)
    print(f"noise plot: wrote {out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
