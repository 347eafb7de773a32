# Tests of the phase noise plot
import json

import numpy as np
import pytest

from model import noise_plot


def write_run(path, names=("offset_hz", "total", "free_running", "oscillator", "pump")):
    offsets = np.logspace(3, 8, 21)
    columns = [offsets] + [np.full(offsets.shape, -120.0 - 5 * index) for index in range(len(names) - 1)]
    np.savetxt(path, np.column_stack(columns), delimiter=",", header=",".join(names), comments="")
    path.with_name("phase_noise.json").write_text(json.dumps(
        {"corner": "tt", "band": 8, "vctl_v": 0.9, "temperature_c": 27.0, "trim": 0, "loop": "test values"}))


def test_plot_is_drawn(tmp_path):
    run = tmp_path / "phase_noise.csv"
    write_run(run)
    out = tmp_path / "plot.png"
    assert noise_plot.main(str(run), str(out)) == 0
    assert out.stat().st_size > 1000


def test_missing_run_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        noise_plot.read_run(tmp_path / "absent.csv")


def test_table_without_totals_fails(tmp_path):
    run = tmp_path / "phase_noise.csv"
    write_run(run, names=("offset_hz", "oscillator"))
    with pytest.raises(ValueError):
        noise_plot.read_run(run)


def test_run_without_description_fails(tmp_path):
    run = tmp_path / "phase_noise.csv"
    write_run(run)
    (tmp_path / "phase_noise.json").write_text(json.dumps({"corner": "tt"}))
    with pytest.raises(ValueError):
        noise_plot.read_description(run)
    (tmp_path / "phase_noise.json").unlink()
    with pytest.raises(FileNotFoundError):
        noise_plot.main(str(run), str(tmp_path / "plot.png"))
