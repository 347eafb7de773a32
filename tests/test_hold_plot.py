import pytest

from model import hold, hold_plot


def run_with(low, high, band=0):
    run = hold.HoldRun(target=4.0e9, start=-40.0, band=band, vctl_min=low, vctl_max=high)
    run.trace = [(-40.0, low), (125.0, high)]
    return run


def test_margin_takes_the_nearer_edge():
    assert hold_plot.margin(run_with(0.5, 1.2)) == pytest.approx(0.1)
    assert hold_plot.margin(run_with(0.7, 1.35)) == pytest.approx(0.05)


def test_worst_in_both_orders():
    low, high = run_with(0.45, 1.0, band=1), run_with(0.6, 1.2, band=2)
    assert hold_plot.worst([low, high]).band == 1
    assert hold_plot.worst([high, low]).band == 1


def test_worst_rejects_an_empty_list_and_a_missing_trace():
    with pytest.raises(ValueError):
        hold_plot.worst([])
    run = run_with(0.5, 1.0)
    run.trace = []
    with pytest.raises(ValueError):
        hold_plot.worst([run])


def test_plot_writes_a_png(tmp_path):
    out = tmp_path / "hold.png"
    hold_plot.plot(run_with(0.5, 1.2), "synthetic", out)
    assert out.read_bytes()[:4] == b"\x89PNG"


def test_worst_skips_a_failed_calibration_in_both_orders():
    failed = hold.HoldRun(target=4.1e9, start=125.0, band=15, cal_fail=True, slips=1)
    held = run_with(0.6, 1.0, band=3)
    assert hold_plot.worst([failed, held]).band == 3
    assert hold_plot.worst([held, failed]).band == 3
    with pytest.raises(ValueError):
        hold_plot.worst([failed])


def test_saved_runs_are_read_back(tmp_path):
    runs = [run_with(0.45, 1.0, band=1), run_with(0.6, 1.2, band=2)]
    runs[0].points.append(hold.LockPoint("released", 1, -5, 0.62, -40.0, 1.71))
    hold.save_runs(runs, tmp_path / hold.RUNS_FILE, "synthetic runs")
    source, loaded = hold.load_runs(hold_plot.runs_path(tmp_path))
    assert source == "synthetic runs"
    assert [run.band for run in loaded] == [1, 2]
    assert loaded[0].points[0].trim == -5 and loaded[0].points[0].vctl == pytest.approx(0.62)
    assert loaded[1].trace == [(-40.0, 0.6), (125.0, 1.2)]
    assert hold_plot.worst(loaded).band == 1


def test_main_plots_the_saved_runs(tmp_path):
    hold.save_runs([run_with(0.5, 1.2)], tmp_path / hold.RUNS_FILE, "synthetic runs")
    out = tmp_path / "hold.png"
    assert hold_plot.main([str(tmp_path), str(out)]) == 0
    assert out.read_bytes()[:4] == b"\x89PNG"


def test_missing_or_garbled_runs_fail(tmp_path, capsys):
    assert hold_plot.main([str(tmp_path), str(tmp_path / "hold.png")]) == 1
    assert "no hold runs" in capsys.readouterr().err
    (tmp_path / hold.RUNS_FILE).write_text('{"source": "cut", "runs": [{"target": 4e9}]}\n')
    assert hold_plot.main([str(tmp_path), str(tmp_path / "hold.png")]) == 1
    assert "garbled" in capsys.readouterr().err
    (tmp_path / hold.RUNS_FILE).write_text("{not json\n")
    with pytest.raises(ValueError):
        hold.load_runs(tmp_path / hold.RUNS_FILE)
    assert not (tmp_path / "hold.png").exists()
