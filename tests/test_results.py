"""Results table tests"""

import json
import shutil
from pathlib import Path

import pytest

from scripts import results

CASES = Path(__file__).resolve().parent / "cases" / "results"

LIMITS = """\
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.71
temp = 125

[[corner]]
name = "ff"
process = "ff"
vdd = 1.89
temp = -40

[[spec]]
name = "locked_row"
figure = "cmd.locked_v"
max = 1
unit = "V"
"""

BENCHES = """\
include = "limits.toml"

[[bench]]
name = "deck"
deck = "benches/deck.sp"

[[bench]]
name = "cmd"
command = "python3 -m model.cmd"

[[bench]]
name = "logic"
command = "python3 -m model.logic"
no_corners = "no analog corner bears on it"
"""

EMPTY_REPORT = {"verdict": "PARTIAL", "name": "config", "not_run": ["spec"], "checks": {}}


def build(tmp_path, monkeypatch, rows, logs, report=EMPTY_REPORT):
    """A configuration, its run folder and its report in tmp_path."""
    monkeypatch.chdir(tmp_path)
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "config.toml").write_text(BENCHES + rows)
    run = tmp_path / "run"
    run.mkdir()
    for relative, text in logs.items():
        path = run / "spec" / relative
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    if report is not None:
        (run / "report.json").write_text(json.dumps(report))


def run_table(tmp_path, monkeypatch, capsys, rows, logs, report=EMPTY_REPORT):
    """Exit code, the table's rows by name, and stderr."""
    build(tmp_path, monkeypatch, rows, logs, report)
    code = results.main(["config.toml", "run"])
    out, err = capsys.readouterr()
    header = [cell.strip() for cell in out.splitlines()[0].strip("|").split("|")]
    table = {}
    for line in out.splitlines():
        if line.startswith("| `"):
            cells = dict(zip(header, (cell.strip() for cell in line.strip("|").split("|"))))
            table[cells["Row"].strip("`")] = cells
    return code, table, err


def plain(corner, key, *values):
    """Command logs at every corner, the given values at one of them."""
    logs = {f"cmd/{name}/command.log": f"{key} = 0.5\n" for name in ("tt", "ss", "ff")}
    logs[f"cmd/{corner}/command.log"] = "cmd: running\n" + "".join(f"{key} = {value}\n" for value in values)
    return logs


ROW_MAX = """
[[spec]]
name = "worst_max"
figure = "cmd.x_v"
max = 4
unit = "V"
"""

ROW_MIN = """
[[spec]]
name = "worst_min"
figure = "cmd.x_v"
min = 0
unit = "V"
"""

ROW_BOTH = """
[[spec]]
name = "both"
figure = "cmd.x_v"
min = 0.9
max = 1.1
unit = "ratio"
"""


def locked(logs):
    return logs | {f"cmd/{name}/command.log": logs[f"cmd/{name}/command.log"] + "locked_v = 0.5\n"
                   for name in ("tt", "ss", "ff")}


# Worst by the row's bounds

@pytest.mark.parametrize("values", [("1.5", "2.5"), ("2.5", "1.5")])
def test_max_row_takes_the_largest(tmp_path, monkeypatch, capsys, values):
    code, table, _ = run_table(tmp_path, monkeypatch, capsys, ROW_MAX, locked(plain("ss", "x_v", *values)))
    assert code == 0
    assert table["worst_max"]["ss"] == "2.5"
    assert table["worst_max"]["tt"] == "0.5"


@pytest.mark.parametrize("values", [("1.5", "2.5"), ("2.5", "1.5")])
def test_min_row_takes_the_smallest(tmp_path, monkeypatch, capsys, values):
    code, table, _ = run_table(tmp_path, monkeypatch, capsys, ROW_MIN, locked(plain("ff", "x_v", *values)))
    assert code == 0
    assert table["worst_min"]["ff"] == "1.5"


@pytest.mark.parametrize("values", [("0.98", "1.03"), ("1.03", "0.98")])
def test_both_bounds_give_the_range(tmp_path, monkeypatch, capsys, values):
    code, table, _ = run_table(tmp_path, monkeypatch, capsys, ROW_BOTH, locked(plain("tt", "x_v", *values)))
    assert code == 0
    assert table["both"]["tt"] == "0.98 to 1.03"
    assert table["both"]["ss"] == "0.5"


def test_worst_across_folders_in_both_orders(tmp_path, monkeypatch, capsys):
    rows = ROW_MAX.replace('unit = "V"', 'unit = "V"\nat = {temp = [-40, 125]}')
    logs = {"cmd/tt_temp_-40/command.log": "x_v = 3\n", "cmd/tt_temp_125/command.log": "x_v = 2\n",
            "cmd/ss_temp_-40/command.log": "x_v = 2\n", "cmd/ss_temp_125/command.log": "x_v = 3\n",
            "cmd/ff_temp_-40/command.log": "x_v = 1\n", "cmd/ff_temp_125/command.log": "x_v = 1\n"}
    logs |= {f"cmd/{name}/command.log": "locked_v = 0.1\n" for name in ("tt", "ss", "ff")}
    code, table, _ = run_table(tmp_path, monkeypatch, capsys, rows, logs)
    assert code == 0
    assert [table["worst_max"][name] for name in ("tt", "ss", "ff")] == ["3", "3", "1"]


# Folders of the row's conditions

def test_at_row_reads_only_matching_folders(tmp_path, monkeypatch, capsys):
    rows = ROW_MAX.replace('unit = "V"', 'unit = "V"\nat = {temp = [-40, 125]}\ncorners = ["tt"]')
    logs = {"cmd/tt_temp_-40/command.log": "x_v = 3\n", "cmd/tt_temp_125/command.log": "x_v = 3.5\n",
            "cmd/tt_temp_27/command.log": "x_v = 50\n", "cmd/tt/command.log": "x_v = 60\nlocked_v = 0.1\n",
            "cmd/ss/command.log": "locked_v = 0.1\n", "cmd/ff/command.log": "locked_v = 0.1\n"}
    code, table, _ = run_table(tmp_path, monkeypatch, capsys, rows, logs)
    assert code == 0
    assert table["worst_max"]["tt"] == "3.5"


def test_folder_names_sort_the_conditions():
    row = {"at": {"vdd": [1.71], "temp": [125, -40]}}
    assert results.point_names(row, "tt") == ["tt_temp_125_vdd_1.71", "tt_temp_-40_vdd_1.71"]
    assert results.point_names({}, "ss") == ["ss"]


def test_two_conditions_skip_the_folder_of_one(tmp_path, monkeypatch, capsys):
    rows = ROW_MAX.replace('unit = "V"', 'unit = "V"\nat = {temp = [125], vdd = [1.71]}\ncorners = ["ff"]')
    logs = {"cmd/ff_temp_125_vdd_1.71/command.log": "x_v = 0.27\n", "cmd/ff_temp_125/command.log": "x_v = 3.9\n"}
    logs |= {f"cmd/{name}/command.log": "locked_v = 0.1\n" for name in ("tt", "ss", "ff")}
    code, table, _ = run_table(tmp_path, monkeypatch, capsys, rows, logs)
    assert code == 0
    assert table["worst_max"]["ff"] == "0.27"
    assert table["worst_max"]["tt"] == ""


def test_typical_row_is_blank_elsewhere(tmp_path, monkeypatch, capsys):
    rows = ROW_MAX.replace('unit = "V"', 'unit = "V"\ncorners = ["tt"]')
    logs = {"cmd/tt/command.log": "x_v = 1\nlocked_v = 0.1\n", "cmd/ss/command.log": "locked_v = 0.1\n",
            "cmd/ff/command.log": "locked_v = 0.1\n"}
    code, table, _ = run_table(tmp_path, monkeypatch, capsys, rows, logs)
    assert code == 0
    assert (table["worst_max"]["tt"], table["worst_max"]["ss"], table["worst_max"]["ff"]) == ("1", "", "")


def test_no_corners_bench_reads_only_tt(tmp_path, monkeypatch, capsys):
    rows = '\n[[spec]]\nname = "failures"\nfigure = "logic.failures"\nmax = 0\n'
    logs = locked(plain("tt", "x_v", "1")) | {"logic/tt/command.log": "failures = 0\n"}
    code, table, _ = run_table(tmp_path, monkeypatch, capsys, rows, logs)
    assert code == 0
    assert (table["failures"]["tt"], table["failures"]["ss"], table["failures"]["ff"]) == ("0", "", "")
    assert table["failures"]["Limit"] == "≤ 0"
    assert table["failures"]["Bench"] == "`logic`"


def test_samples_row_reads_every_sample_at_tt(tmp_path, monkeypatch, capsys):
    rows = '\n[[spec]]\nname = "duty"\nfigure = "deck.duty_pct"\nmin = 47\nmax = 53\nunit = "%"\nsamples = 3\n'
    logs = locked(plain("tt", "x_v", "1"))
    logs |= {f"deck/tt_sample_{n}/run.log": f"duty_pct            =  {value}\n"
             for n, value in ((1, "5.01216e+01"), (2, "4.96600e+01"), (3, "5.06800e+01"))}
    code, table, _ = run_table(tmp_path, monkeypatch, capsys, rows, logs)
    assert code == 0
    assert (table["duty"]["tt"], table["duty"]["ss"], table["duty"]["ff"]) == ("49.66 to 50.68", "", "")


def test_missing_sample_has_no_value(tmp_path, monkeypatch, capsys):
    rows = '\n[[spec]]\nname = "duty"\nfigure = "deck.duty_pct"\nmin = 47\nmax = 53\nsamples = 3\n'
    logs = locked(plain("tt", "x_v", "1")) | {f"deck/tt_sample_{n}/run.log": "duty_pct = 50\n" for n in (1, 2)}
    code, table, err = run_table(tmp_path, monkeypatch, capsys, rows, logs)
    assert code == 1
    assert table["duty"]["tt"] == "no value"
    assert "2 of 3 sample folders" in err


# Missing and garbled inputs

def test_missing_folder_has_no_value(tmp_path, monkeypatch, capsys):
    logs = locked(plain("tt", "x_v", "1"))
    del logs["cmd/ss/command.log"]
    code, table, err = run_table(tmp_path, monkeypatch, capsys, ROW_MAX, logs)
    assert code == 1
    assert table["worst_max"]["ss"] == "no value"
    assert table["worst_max"]["tt"] == "1"
    assert "worst_max at ss: no folder" in err
    assert str(Path("run/spec/cmd/ss")) in err


def test_missing_key_has_no_value(tmp_path, monkeypatch, capsys):
    logs = locked(plain("tt", "x_v", "1"))
    logs["cmd/ff/command.log"] = "cmd: running\nlocked_v = 0.1\nx_vv = 3\n"
    code, table, err = run_table(tmp_path, monkeypatch, capsys, ROW_MAX, logs)
    assert code == 1
    assert table["worst_max"]["ff"] == "no value"
    assert "worst_max at ff: no x_v in" in err


def test_missing_log_has_no_value(tmp_path, monkeypatch, capsys):
    rows = '\n[[spec]]\nname = "deck_row"\nfigure = "deck.y_v"\nmax = 1\n'
    logs = locked(plain("tt", "x_v", "1")) | {"deck/tt/run.log": "y_v = 0.3\n", "deck/ss/run.log": "y_v = 0.3\n",
                                              "deck/ff/command.log": "y_v = 0.3\n"}
    code, table, err = run_table(tmp_path, monkeypatch, capsys, rows, logs)
    assert code == 1
    assert table["deck_row"]["ff"] == "no value"
    assert "no log" in err


@pytest.mark.parametrize("value", ["failed", "1.2.3", "nan", "", "1e999"])
def test_garbled_value_fails(tmp_path, monkeypatch, capsys, value):
    logs = locked(plain("tt", "x_v", "1"))
    logs["cmd/ss/command.log"] = f"x_v = 0.4\nx_v = {value}\nlocked_v = 0.1\n"
    code, table, err = run_table(tmp_path, monkeypatch, capsys, ROW_MAX, logs)
    assert code == 1
    assert table["worst_max"]["ss"] == "no value"
    assert "is not a number" in err


def test_unknown_bench_has_no_value(tmp_path, monkeypatch, capsys):
    rows = '\n[[spec]]\nname = "area"\nfigure = "yc_bank.area_um2"\nmax = 1\n'
    code, table, err = run_table(tmp_path, monkeypatch, capsys, rows, locked(plain("tt", "x_v", "1")))
    assert code == 1
    assert table["area"]["tt"] == "no value"
    assert "names no bench" in err


def test_missing_report_fails(tmp_path, monkeypatch, capsys):
    code, table, err = run_table(tmp_path, monkeypatch, capsys, ROW_MAX, locked(plain("tt", "x_v", "1")), report=None)
    assert code == 1
    assert table["worst_max"]["Status"] == "no report"
    assert "no readable report" in err


def test_garbled_report_fails(tmp_path, monkeypatch, capsys):
    build(tmp_path, monkeypatch, ROW_MAX, locked(plain("tt", "x_v", "1")), report=None)
    (tmp_path / "run" / "report.json").write_text('{"checks": ')
    assert results.main(["config.toml", "run"]) == 1
    assert "no readable report" in capsys.readouterr().err
    (tmp_path / "run" / "report.json").write_text('{"verdict": "PASS"}')
    assert results.main(["config.toml", "run"]) == 1
    assert "holds no checks" in capsys.readouterr().err


# Order and limits

def test_included_rows_come_first(tmp_path, monkeypatch, capsys):
    build(tmp_path, monkeypatch, ROW_MIN + ROW_MAX, locked(plain("tt", "x_v", "1")))
    assert results.main(["config.toml", "run"]) == 0
    names = [line.split("`")[1] for line in capsys.readouterr().out.splitlines() if line.startswith("| `")]
    assert names == ["locked_row", "worst_min", "worst_max"]


@pytest.mark.parametrize("row, text", [
    ({"min": 55, "unit": "deg"}, "≥ 55 deg"),
    ({"max": 25, "unit": "ps"}, "≤ 25 ps"),
    ({"min": 2.5, "max": 4.0, "unit": "MHz"}, "2.5 to 4 MHz"),
    ({"min": -2, "max": 2, "unit": "ps"}, "-2 to 2 ps"),
    ({"min": 47, "max": 53, "unit": "%"}, "47 to 53%"),
    ({"max": 1.0, "unit": "ps", "stretch": True}, "≤ 1 ps (stretch)"),
    ({"max": 0}, "≤ 0"),
])
def test_limit_text(row, text):
    assert results.limit_text(row) == text


@pytest.mark.parametrize("value, text", [
    (1.302581, "1.303"), (-71.85, "-71.85"), (0.0934, "0.0934"), (0.00133333, "0.001333"),
    (12156.352, "12160"), (2.0, "2"), (0, "0"), (-13.4032, "-13.4"), (3.2e-7, "3.200e-07"),
])
def test_four_significant_digits(value, text):
    assert results.significant(value) == text


# Status from the report

def report_with(items, notes=(), release=False):
    return {"verdict": "OPEN", "name": "config", "release": release, "not_run": [],
            "checks": {"spec": {"status": "open", "items": items, "notes": list(notes)}}}


@pytest.mark.parametrize("item, status", [
    ({"status": "pass", "text": "0.5 V (at most 1) at tt"}, "pass"),
    ({"status": "fail", "text": "2.5 V (at most 1) at ss"}, "fail"),
    ({"status": "error", "text": "3 of 3 runs gave no value"}, "fail"),
    ({"status": "fail", "text": "27.34 ps (at most 15) at tt", "pending": "r7_offset gives +27.3 ps"}, "open"),
    ({"status": "fail", "text": "27.3411 ps (at least -15, at most 15) at tt [open: r7_offset gives +27.3 ps]"}, "open"),
])
def test_status_of_an_item(item, status):
    assert results.row_status(report_with([{"name": "row"} | item]), {"name": "row"}) == status
    assert results.row_status(report_with([{"name": "other"} | item]), {"name": "row"}) == "not run"


def test_pending_item_fails_at_a_release():
    item = {"name": "row", "status": "fail", "text": "2 V", "pending": "later"}
    assert results.row_status(report_with([item], release=True), {"name": "row"}) == "fail"
    assert results.row_status(report_with([item | {"may_stand": True}], release=True), {"name": "row"}) == "open"


@pytest.mark.parametrize("word, status", [("met", "pass"), ("missed", "fail"), ("not measured", "fail")])
def test_status_of_a_stretch_row(word, status):
    notes = ["jitter_stretch: the reason", f"stretch row jitter_stretch, {word}: 0.4669 ps (at most 1) at tt"]
    report = report_with([{"name": "jitter_stretch", "status": "pass", "text": ""}], notes)
    assert results.row_status(report, {"name": "jitter_stretch", "stretch": True}) == status
    assert results.row_status(report, {"name": "spur_stretch", "stretch": True}) == "not run"


def test_status_when_spec_was_not_run():
    report = report_with([{"name": "row", "status": "pass", "text": ""}]) | {"not_run": ["spec"]}
    assert results.row_status(report, {"name": "row"}) == "not run"


def test_unknown_item_status_fails(tmp_path, monkeypatch, capsys):
    report = report_with([{"name": "worst_max", "status": "skipped", "text": ""}])
    code, table, err = run_table(tmp_path, monkeypatch, capsys, ROW_MAX, locked(plain("tt", "x_v", "1")), report)
    assert code == 1
    assert table["worst_max"]["Status"] == "unknown"
    assert "unknown status 'skipped'" in err


def test_verdict_line():
    report = {"verdict": "OPEN", "name": "yardclock", "not_run": [],
              "checks": {"lock": {"status": "n/a"}, "spec": {"status": "open"}, "faults": {"status": "pass"},
                         "drc": {"status": "pass"}}}
    assert results.verdict_line(report) == \
        "SIGNOFF OPEN yardclock (not signed off): 2 passed; open: spec; not applicable: lock"
    assert results.verdict_line({"checks": {}}) == ""


# Figures that the run recorded

def judged_report(figures, items=()):
    return {"verdict": "FAIL", "name": "config", "release": False, "not_run": [], "figures": figures,
            "checks": {"spec": {"status": "fail", "items": list(items), "notes": []}}}


def test_row_the_run_judged_without_value(tmp_path, monkeypatch, capsys):
    text = "2 of 3 runs gave no value: at tt, the command of bench cmd had not finished after 15 minutes"
    report = judged_report({"spec.locked_row": 0.5}, [{"name": "worst_max", "status": "error", "text": text}])
    code, table, err = run_table(tmp_path, monkeypatch, capsys, ROW_MAX, locked(plain("tt", "x_v", "1")), report)
    assert code == 1
    assert [table["worst_max"][name] for name in ("tt", "ss", "ff")] == ["no value"] * 3
    assert table["worst_max"]["Status"] == "fail"
    assert table["locked_row"]["tt"] == "0.5"
    assert f"worst_max: report.json holds no figure of it ({text})" in err


@pytest.mark.parametrize("figure, code", [(1.0, 0), (0.5, 1)])
def test_worst_is_held_to_the_report(tmp_path, monkeypatch, capsys, figure, code):
    report = judged_report({"spec.locked_row": 0.5, "spec.worst_max": figure})
    result, table, err = run_table(tmp_path, monkeypatch, capsys, ROW_MAX, locked(plain("ss", "x_v", "1")), report)
    assert result == code
    assert table["worst_max"]["ss"] == "1"
    assert ("the logs give 1 as the worst, report.json 0.5" in err) == bool(code)


def real_run(folder):
    """The excerpt of a sign-off run in folder: its configuration, report and the bench logs of run_logs.json."""
    shutil.copytree(CASES, folder)
    for name, text in json.loads((CASES / "run_logs.json").read_text()).items():
        path = folder / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return folder


def test_real_run_excerpt(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(real_run(tmp_path / "case"))
    assert results.main(["yardclock.toml", "run"]) == 0
    assert capsys.readouterr().out == """\
| Row | Limit | tt | ss | ff | Status | Bench |
|---|---|---|---|---|---|---|
| `spur` | ≤ -40 dBc | -71.85 | -73.59 | -72.74 | pass | `spur` |
| `spur_stretch` | ≤ -45 dBc (stretch) | -71.85 | -73.59 | -72.74 | pass | `spur` |
| `duty` | 47 to 53% | 50.07 to 50.12 |  |  | pass | `buffer` |
| `window_high` | 1.275 to 1.325 V | 1.303 to 1.304 | 1.301 to 1.303 | 1.294 to 1.295 | pass | `tb_window` |
| `pump_offset` | -15 to 15 ps | -13.4 to 27.34 | -26.33 to 19.11 | -11.99 to 23.76 | open | `r7_offset` |
| `logic_hold` | ≥ 0 ns | 0.0934 |  |  | pass | `flow` |

SIGNOFF OPEN yardclock (not signed off): 0 passed; open: spec; not applicable: lock, goals
"""


def test_real_run_without_one_corner(tmp_path, monkeypatch, capsys):
    real_run(tmp_path / "case")
    shutil.rmtree(tmp_path / "case" / "run" / "spec" / "r7_offset" / "ss")
    monkeypatch.chdir(tmp_path / "case")
    assert results.main(["yardclock.toml", "run"]) == 1
    captured = capsys.readouterr()
    assert "| `pump_offset` | -15 to 15 ps | -13.4 to 27.34 | no value | -11.99 to 23.76 | open |" in captured.out
    assert "pump_offset at ss: no folder run/spec/r7_offset/ss" in captured.err
