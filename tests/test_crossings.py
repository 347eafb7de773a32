"""Crossing script tests"""

import math

import pytest

from scripts import crossings
from scripts.crossings import Row, judge, parse_figures, worst

WINDOW_LOG = """\
Doing analysis at TEMP = 125.000000 and TNOM = 27.000000
hi_up               =  1.273199e+00
level_low_v         =  8.000000e-01 from=  4.000000e-06 to=  1.390011e-04
th_hi_v = 1.2732
hyst_hi_mv = 17.787
th_hi_v = 1.31463
hyst_hi_mv = 18.353
tb_window: hi releases at 1.255 V, lo at 0.499 V
Total elapsed time (seconds) = 15.2
Stack = 0 bytes.
"""

HIGH = Row("window_high", "tb_window", "th_hi_v", 1.275, 1.325)
HYSTERESIS = Row("window_hysteresis_high", "tb_window", "hyst_hi_mv", 10, None)
MISMATCH = Row("pump_mismatch", "tb_cp", "cp_mismatch_pct", None, 4)


def reference():
    return {"th_hi_v": [1.30, 1.31], "hyst_hi_mv": [18.0, 18.0], "hi_up": [1.3],
            "level_low_v": [0.8]}


# Parse the log
def test_parse_keeps_every_value_in_order():
    figures = parse_figures(WINDOW_LOG)
    assert figures["th_hi_v"] == [1.2732, 1.31463]
    assert figures["hi_up"] == [1.273199]
    assert figures["level_low_v"] == [0.8]


def test_parse_skips_simulator_statistics():
    figures = parse_figures(WINDOW_LOG)
    assert "Stack" not in figures
    assert "TEMP" not in figures
    assert set(figures) == {"hi_up", "level_low_v", "th_hi_v", "hyst_hi_mv"}


def test_parse_reads_nan():
    assert math.isnan(parse_figures("i_ua = nan\n")["i_ua"][0])
    assert math.isnan(parse_figures("i_ua = -nan\n")["i_ua"][0])


# Pick the worst value
@pytest.mark.parametrize("values", [[1.30, 1.2732, 1.31], [1.31, 1.30, 1.2732]])
def test_worst_below_a_range(values):
    assert worst(values, HIGH) == 1.2732


@pytest.mark.parametrize("values", [[1.28, 1.323], [1.323, 1.28]])
def test_worst_nearest_the_top(values):
    assert worst(values, HIGH) == 1.323


@pytest.mark.parametrize("values", [[3.65, 4.18], [4.18, 3.65]])
def test_worst_against_a_maximum(values):
    assert worst(values, MISMATCH) == 4.18


@pytest.mark.parametrize("values", [[12.5, 11.2], [11.2, 12.5]])
def test_worst_against_a_minimum(values):
    assert worst(values, HYSTERESIS) == 11.2


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        worst([], HIGH)


# Judge a bench
def test_known_printout_fails_the_high_row():
    verdict = judge("tb_window", "ff_hot_low", parse_figures(WINDOW_LOG), reference(),
                    [HIGH, HYSTERESIS, MISMATCH])
    assert not verdict.passed
    assert "window_high missed" in verdict.notes
    assert "th_hi_v 1.2732" in verdict.shown
    assert "hyst_hi_mv 17.787" in verdict.shown


def test_known_printout_passes_when_moved_inside():
    figures = parse_figures(WINDOW_LOG.replace("1.2732", "1.2932"))
    verdict = judge("tb_window", "ff_hot_low", figures, reference(), [HIGH, HYSTERESIS])
    assert verdict.passed, verdict.notes


def test_half_the_hysteresis_fails():
    figures = parse_figures(WINDOW_LOG.replace("17.787", "8.89"))
    verdict = judge("tb_window", "ss_cold", figures, reference(), [HYSTERESIS])
    assert not verdict.passed


def test_stretch_miss_does_not_fail():
    stretch = Row("tight", "tb_window", "hyst_hi_mv", 20, None, stretch=True)
    verdict = judge("tb_window", "ss_cold", parse_figures(WINDOW_LOG), reference(), [stretch])
    assert verdict.passed
    assert "stretch tight missed" in verdict.notes


def test_row_of_another_corner_is_not_held():
    typical = Row("window_high", "tb_window", "th_hi_v", 1.275, 1.325, corners=("tt",))
    verdict = judge("tb_window", "ff_hot_low", parse_figures(WINDOW_LOG), reference(), [typical])
    assert verdict.passed


def test_missing_value_fails():
    garbled = WINDOW_LOG.replace("th_hi_v = 1.31463", "th_hi_v = 1.31x63")
    verdict = judge("tb_window", "ss_cold", parse_figures(garbled), reference(), [])
    assert not verdict.passed
    assert any("th_hi_v printed 1 times" in note for note in verdict.notes)


def test_missing_row_figure_fails():
    figures = {"hyst_hi_mv": [18.0, 18.0]}
    verdict = judge("tb_window", "ss_cold", figures, {"hyst_hi_mv": [18.0, 18.0]}, [HIGH])
    assert not verdict.passed
    assert "window_high: th_hi_v not printed" in verdict.notes


def test_nan_fails_a_bench_without_rows():
    verdict = judge("tb_coil", "ss_cold", {"l_nh": [math.nan], "q": [11.0]},
                    {"l_nh": [1.2], "q": [11.5]}, [])
    assert not verdict.passed


def test_empty_printout_fails():
    verdict = judge("tb_coil", "ss_cold", parse_figures(""), {}, [])
    assert not verdict.passed


# Read the configurations
def test_crossings_leave_out_the_project_corners():
    corners, benches = crossings.crossing_setup()
    assert "tt" not in corners and "ss" not in corners
    assert {"ss_cold", "ff_hot_low", "ss_low_rc", "ff_high_rc"} <= set(corners)
    assert "tb_window" in benches


def test_project_rows_come_from_both_files():
    rows = {row.name: row for row in crossings.project_rows()}
    assert rows["window_high"].bench == "tb_window"
    assert rows["duty"].bench == "buffer"


def test_document_without_markers_fails(tmp_path, monkeypatch):
    (tmp_path / "doc.rst").write_text("Crossings\n=========\n")
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    with pytest.raises(ValueError):
        crossings.write_document(["ss_cold"], [], 1.0, "abc1234", path="doc.rst")


def test_document_names_the_commit_of_its_run(tmp_path, monkeypatch):
    print("crossings: the tables name the commit that made them")
    (tmp_path / "doc.rst").write_text(f"Crossings\n{crossings.BEGIN}\nstale table\n{crossings.END}\nafter\n")
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    crossings.write_document(["ss_cold"], [], 12.0, "abc1234", path="doc.rst")
    text = (tmp_path / "doc.rst").read_text()
    assert "on commit abc1234 in 12 minutes" in text and "stale table" not in text and text.endswith("after\n")


def test_source_commit_names_this_checkout():
    print("crossings: the checkout's commit is read from git")
    commit = crossings.source_commit()
    assert len(commit.split("-")[0]) >= 7


# Run and tabulate
def test_bench_log_reads_a_deck_or_a_command(tmp_path):
    runs = tmp_path / "spec" / "charge" / "ss_cold"
    runs.mkdir(parents=True)
    assert crossings.bench_log(tmp_path, "charge", "ss_cold") is None
    (runs / "command.log").write_text("charge_ratio = 1.0\n")
    assert crossings.bench_log(tmp_path, "charge", "ss_cold").name == "command.log"
    (runs / "run.log").write_text("reset_ps = 130\n")
    assert crossings.bench_log(tmp_path, "charge", "ss_cold").name == "run.log"
    assert crossings.bench_log(tmp_path, "charge", "tt") is None


def test_run_that_did_not_run_fails(monkeypatch):
    def fake_run(bench, corner, config=crossings.CONFIG):
        if corner == "ss_cold":
            return None, 1.0, []
        return {"th_hi_v": [1.30], "hyst_hi_mv": [18.0]}, 1.0, ["yc_bank"]

    monkeypatch.setattr(crossings, "run_bench", fake_run)
    verdicts = crossings.run_all(["ss_cold", "ff_hot"], ["tb_window"], [HIGH])
    states = {verdict.corner: verdict.passed for verdict in verdicts}
    assert states == {"ss_cold": False, "ff_hot": True}
    assert "extracted yc_bank" in verdicts[1].notes


def test_table_names_each_state():
    verdicts = [crossings.Verdict("tb_window", "ss_cold", False, notes=["window_high missed"]),
                crossings.Verdict("tb_cp", "ss_cold", True, judged=True),
                crossings.Verdict("tb_coil", "ss_cold", True)]
    table = "\n".join(crossings.crossing_table("ss_cold", verdicts))
    assert "fails (window_high missed)" in table
    assert "meets its rows" in table
    assert "     - works\n" in table + "\n"
