# Tests of the logic testbench helpers

import pytest

from tb import closed_loop, plant, trim_table

PACKAGE = """package yc_pkg;
  localparam logic signed [3:0] TRIM_BELOW = -4'sd3;
  localparam logic signed [3:0] TRIM_BETWEEN = 4'sd0;
  localparam logic signed [3:0] TRIM_ABOVE = 4'sd5;
endpackage
"""

RESULTS = """<testsuites>
  <testsuite name="all">
    <testcase name="search_lock/corner=tt" classname="tb.logic_cases"/>
    <testcase name="beyond_bank/end=top" classname="tb.logic_cases"><failure message="x"/></testcase>
    <testcase name="restart" classname="tb.logic_cases"><error message="y"/></testcase>
  </testsuite>
</testsuites>
"""


def test_trim_table_in_outcome_order(tmp_path):
    path = tmp_path / "yc_pkg.sv"
    path.write_text(PACKAGE)
    assert trim_table.read_trim_table(path) == (-3, 0, 5)
    lines = PACKAGE.splitlines()
    path.write_text("\n".join([lines[0], lines[3], lines[2], lines[1], lines[4]]))
    assert trim_table.read_trim_table(path) == (-3, 0, 5)


@pytest.mark.parametrize("text", [
    PACKAGE.replace("TRIM_ABOVE", "TRIM_OVER"),
    PACKAGE.replace("4'sd5", "4'sd9"),
    PACKAGE.replace("-4'sd3", "-4'sd9"),
    PACKAGE + "localparam logic signed [3:0] TRIM_BELOW = 4'sd1;\n",
    "",
])
def test_trim_table_garbled_fails(tmp_path, text):
    path = tmp_path / "yc_pkg.sv"
    path.write_text(text)
    with pytest.raises(ValueError):
        trim_table.read_trim_table(path)


def test_trim_table_of_the_project_reads():
    assert len(trim_table.read_trim_table()) == 3


def test_results_read_with_failures_and_errors(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS)
    assert closed_loop.read_results(path) == [
        ("search_lock/corner=tt", True), ("beyond_bank/end=top", False), ("restart", False)]


def test_results_missing_or_empty_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        closed_loop.read_results(tmp_path / "none.xml")
    empty = tmp_path / "empty.xml"
    empty.write_text("<testsuites><testsuite name='all'/></testsuites>")
    with pytest.raises(ValueError):
        closed_loop.read_results(empty)
    garbled = tmp_path / "garbled.xml"
    garbled.write_text("<testsuites><testcase name='a'>")
    with pytest.raises(Exception):
        closed_loop.read_results(garbled)


def test_searched_codes_known_answer():
    f_ref = 125e6
    target = plant.DIVIDE * f_ref

    # Code 5 is the last code above the target, and code 6 is 1.28 counts slow
    frequencies = [target + (5.5 - code) * 80e6 for code in range(16)]
    assert plant.searched_codes(frequencies, f_ref) == [5]

    # Code 6 within one count below the target can be kept as well
    frequencies = [target + (5.9 - code) * 40e6 for code in range(16)]
    assert plant.searched_codes(frequencies, f_ref) == [5, 6]


def test_searched_codes_at_the_bank_ends():
    f_ref = 125e6
    target = plant.DIVIDE * f_ref
    assert plant.searched_codes([target + 900e6 - code * 40e6 for code in range(16)], f_ref) == [15]
    assert plant.searched_codes([target - 100e6 - code * 40e6 for code in range(16)], f_ref) == [0]


def test_stand_in_bank_falls_with_code_and_vctl():
    loop = plant.stand_in("tt", 125e6)
    curve = loop.curve
    assert curve.frequency(0, 0.9) - curve.frequency(1, 0.9) == pytest.approx(curve.step)
    assert curve.frequency(8, 1.0) < curve.frequency(8, 0.8)


def test_stand_in_loop_locks_on_a_reachable_band():
    f_ref = 125e6
    loop = plant.stand_in("tt", f_ref)
    code = plant.searched_codes(plant.preset_frequencies(lambda: plant.stand_in("tt", f_ref)), f_ref)[0]
    for _ in range(40):
        loop.cycle(code, 0, True, False)
    for _ in range(600):
        start = loop.time
        edges = loop.cycle(code, 0, False, True)
    assert len(edges) == 1
    assert start <= edges[0] < loop.time
    assert abs(loop.phase_error) < 50e-12
    assert loop.frequency == pytest.approx(plant.DIVIDE * f_ref, rel=1e-4)


def test_fixed_feedback_counts_and_times():
    from tb.driver import FixedFeedback

    feedback = FixedFeedback(125e6 * 130 / 128, 125e6)
    edges = []
    for _ in range(128):
        start = feedback.time
        cycle = feedback.cycle(8, 0, True, False)
        assert all(start <= edge < feedback.time for edge in cycle)
        edges += cycle
    assert len(edges) == 130
    assert edges[0] == pytest.approx(1e-9)


def test_case_paths_need_every_corner_or_none(tmp_path, monkeypatch):
    monkeypatch.setattr(plant, "CASES", tmp_path)
    assert plant.case_paths() is None
    assert plant.model_temperatures() == (27.0,)
    (tmp_path / "loop_tt.json").write_text("{}")
    with pytest.raises(FileNotFoundError):
        plant.case_paths()
    for corner in ("ss", "ff"):
        (tmp_path / f"loop_{corner}.json").write_text("{}")
    assert sorted(plant.case_paths()) == ["ff", "ss", "tt"]
    assert plant.model_temperatures() == (-40.0, 125.0)


def test_case_sources_name_each_run(tmp_path, monkeypatch):
    from loop_fixture import synthetic

    monkeypatch.setattr(plant, "CASES", tmp_path)
    plant.corner_parameters.cache_clear()
    assert plant.case_sources() == {}
    for corner in ("tt", "ss", "ff"):
        parameters = synthetic()
        parameters.corner = corner
        parameters.source = f"run of {corner}"
        parameters.save(tmp_path / f"loop_{corner}.json")
    try:
        assert plant.case_sources() == {"tt": "run of tt", "ss": "run of ss", "ff": "run of ff"}
        (tmp_path / "loop_ss.json").write_text("{}")
        plant.corner_parameters.cache_clear()
        with pytest.raises(ValueError, match="missing"):
            plant.case_sources()
    finally:
        plant.corner_parameters.cache_clear()
