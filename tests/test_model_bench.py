# Tests of the model bench's own steps
import pytest

from loop_fixture import synthetic
from model import hold, model_bench


def test_every_lock_point_prints_both_figures(capsys):
    parameters = synthetic()
    run = hold.HoldRun(target=4.0e9, start=-40.0, band=8)
    run.points = [hold.LockPoint("released", 8, 0, 0.9, -40.0, 1.71), hold.LockPoint("far end", 8, -8, 0.9, 125.0, 1.71)]
    lines = model_bench.lock_point_lines(parameters, [run])
    assert [line.split(" = ")[0] for line in lines] == ["bandwidth_mhz", "phase_margin_deg"] * 2
    nominal, halved = float(lines[0].split(" = ")[1]), float(lines[2].split(" = ")[1])
    assert 2.9 < nominal < 3.5
    assert halved == pytest.approx(0.5 * nominal, rel=0.15)
    assert "bandwidth_mhz = " in capsys.readouterr().out


def copy_setup(tmp_path, corners):
    runs, cases = tmp_path / "runs", tmp_path / "cases"
    cases.mkdir()
    for folder, corner in corners.items():
        run = runs / "yardclock.sim.model" / "spec" / "model" / folder
        run.mkdir(parents=True)
        parameters = synthetic()
        parameters.corner = corner
        parameters.save(run / f"loop_{folder}.json")
    return runs, cases


def test_cases_are_copied_from_each_corner(tmp_path):
    runs, cases = copy_setup(tmp_path, {"tt": "tt", "ss": "ss", "ff": "ff"})
    model_bench.copy_cases(runs, cases)
    assert sorted(path.name for path in cases.iterdir()) == ["loop_ff.json", "loop_ss.json", "loop_tt.json"]


def test_case_of_the_wrong_corner_fails(tmp_path):
    runs, cases = copy_setup(tmp_path, {"tt": "tt", "ss": "tt", "ff": "ff"})
    with pytest.raises(ValueError, match="not ss"):
        model_bench.copy_cases(runs, cases)


def test_missing_corner_fails(tmp_path):
    runs, cases = copy_setup(tmp_path, {"tt": "tt", "ff": "ff"})
    with pytest.raises(ValueError, match="no model bench run at corner ss"):
        model_bench.copy_cases(runs, cases)


def test_preset_settling_follows_the_filter():
    # C1 charges through the filter's 8.5 kohm and the preset's 400 ohm, 0.40 us a time constant,
    # and 0.5 V to 1 mV takes ln(500) of them
    settle = model_bench.preset_settling(synthetic())
    assert settle == pytest.approx(0.40e-6 * 6.2, rel=0.1)
