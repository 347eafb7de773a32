# Flow script report tests

from pathlib import Path

import pytest

from scripts import flow

CASES = Path(__file__).resolve().parent / "cases"
SLOW = (CASES / "flow_sta_slow.txt").read_text()
FAST = (CASES / "flow_sta_fast.txt").read_text()
ROUTE_LOG = (CASES / "flow_route.txt").read_text()
ROUTE_DRC = (CASES / "flow_route_drc.txt").read_text()


def test_corner_figures_read_from_report():
    figures = flow.corner_figures(SLOW)
    assert figures["setup"] == pytest.approx(1.4494, abs=1e-4)
    assert figures["hold"] == pytest.approx(0.2616, abs=1e-4)
    assert figures["s1_setup"] == pytest.approx(3.7319, abs=1e-4)
    assert figures["s1_hold"] == pytest.approx(2.1183, abs=1e-4)


def test_negative_slacks_keep_their_sign():
    figures = flow.corner_figures(FAST)
    assert figures["hold"] == pytest.approx(-0.3107, abs=1e-4)
    assert figures["s1_hold"] == pytest.approx(-0.25, abs=1e-4)
    assert figures["setup"] == pytest.approx(2.7956, abs=1e-4)


def test_worst_of_slow_worse():
    slow = {"setup": 0.2, "hold": 0.05, "s1_setup": 1.0, "s1_hold": 2.0}
    fast = {"setup": 2.0, "hold": 0.3, "s1_setup": 3.0, "s1_hold": 2.5}
    worst = flow.worst_of({"slow": slow, "fast": fast})
    assert worst == {"setup": 0.2, "hold": 0.05, "s1": 1.0}


def test_worst_of_fast_worse():
    slow = {"setup": 2.0, "hold": 0.3, "s1_setup": 3.0, "s1_hold": 2.5}
    fast = {"setup": -0.4, "hold": -0.1, "s1_setup": 2.8, "s1_hold": 0.7}
    worst = flow.worst_of({"slow": slow, "fast": fast})
    assert worst == {"setup": -0.4, "hold": -0.1, "s1": 0.7}


def test_worst_of_the_two_reports():
    corners = {"slow": flow.corner_figures(SLOW), "fast": flow.corner_figures(FAST)}
    worst = flow.worst_of(corners)
    assert worst["setup"] == pytest.approx(1.4494, abs=1e-4)
    assert worst["hold"] == pytest.approx(-0.3107, abs=1e-4)
    assert worst["s1"] == pytest.approx(-0.25, abs=1e-4)


def test_worst_of_nothing_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_of({})


@pytest.mark.parametrize("text", [
    "",
    SLOW.replace("yc: hold\n", ""),
    SLOW.replace("yc: end\n", ""),
    SLOW.replace("worst slack min 0.2616\n", ""),
    SLOW.replace("worst slack min 0.2616", "worst slack min INF"),
    SLOW.replace("worst slack max 1.4494", "worst slack min 1.4494"),
    SLOW.replace("worst slack max 1.4494", "worst slack max 1.4494\nworst slack max 0.9"),
    SLOW.replace("3.7319   slack (MET)", "-3.7319   slack (MET)"),
    SLOW.replace("2.1183   slack (MET)", "2.1183   slack (VIOLATED)"),
    SLOW.replace("2.1183   slack (MET)", "No paths found."),
    SLOW.replace("Path Type: min", "Path Type: max"),
    SLOW.replace("yc: check_setup\n", "yc: check_setup\nWarning: There are 4 unclocked register/latch pins.\n"),
])
def test_garbled_corner_report_fails(text):
    with pytest.raises(flow.FlowError):
        flow.corner_figures(text)


def test_route_violations_last_count():
    assert flow.route_violations(ROUTE_LOG, ROUTE_DRC) == 2


def test_route_violations_clean():
    log = ROUTE_LOG.replace("= 2.", "= 0.")
    assert flow.route_violations(log, "") == 0


@pytest.mark.parametrize("log, drc", [
    ("", ROUTE_DRC),
    (ROUTE_LOG.replace("Number of violations", "violations"), ROUTE_DRC),
    (ROUTE_LOG, None),
    (ROUTE_LOG, ""),
    (ROUTE_LOG.replace("= 2.", "= 0."), ROUTE_DRC),
    (ROUTE_LOG, ROUTE_DRC + ROUTE_DRC),
])
def test_garbled_route_reports_fail(log, drc):
    with pytest.raises(flow.FlowError):
        flow.route_violations(log, drc)


def test_missing_flow_home_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    assert flow.main() == 1
    assert "FLOW_HOME is not set" in capsys.readouterr().out

    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    assert flow.main() == 1
    assert "holds no Makefile" in capsys.readouterr().out
