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
