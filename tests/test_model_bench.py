# Tests of the model bench's own steps
import math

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
    assert not list(cases.iterdir())


def test_preset_settling_follows_the_filter():
    # C1 charges through the filter's 8.5 kohm and the preset's 400 ohm, 0.40 us a time constant,
    # and 0.5 V to 1 mV takes ln(500) of them
    settle = model_bench.preset_settling(synthetic())
    assert settle == pytest.approx(0.40e-6 * 6.2, rel=0.1)


def with_c1_switch(vctl_ohm, c1_ohm, shared_ohm=0.0):
    """The synthetic loop with a preset that drives C1 through its own switch."""
    parameters = synthetic()
    matrix = [[shared_ohm + vctl_ohm, shared_ohm], [shared_ohm, shared_ohm + c1_ohm]]
    parameters.preset["impedance_ohm"] = [matrix] * len(parameters.preset["temperatures"])
    return parameters


def test_preset_c1_switch_sets_the_settling():
    # With the filter resistor opened, C1 charges through its own 2 kohm alone, 90 ns a time constant
    parameters = with_c1_switch(400.0, 2000.0)
    parameters.filter["r_ohm"] = 1e12
    settle = model_bench.preset_settling(parameters)
    assert settle == pytest.approx(2000 * 45e-12 * math.log(500), abs=8e-9)


def test_preset_c1_switch_beside_the_filter():
    # C1 sees 2 kohm in parallel with 8.5 kohm and the vctl switch's 400 ohm, 73.5 ns a time constant
    settle = model_bench.preset_settling(with_c1_switch(400.0, 2000.0))
    assert settle == pytest.approx(1 / (1 / 2000 + 1 / 8900) * 45e-12 * math.log(500), rel=0.1)


def test_preset_conductance_of_a_shared_follower():
    # Two 2 kohm switches behind a 500 ohm follower, tied together, are 1.5 kohm
    conductance = with_c1_switch(2000.0, 2000.0, 500.0).preset_conductance(27.0)
    assert conductance.sum() == pytest.approx(1 / 1500, rel=1e-9)
    assert conductance[0, 1] == pytest.approx(-500 / (2500 ** 2 - 500 ** 2), rel=1e-9)


# Saved parameters against a fresh run

def test_identical_parameters_differ_by_nothing():
    worst, found = model_bench.saved_difference(synthetic(), synthetic())
    assert worst == 0.0
    assert set(found) == set(model_bench.SAVED_TOLERANCES)


def shifted(preset_mv=0.0, slope_share=0.0):
    parameters = synthetic()
    parameters.preset["voltage"] = [value + preset_mv * 1e-3 for value in parameters.preset["voltage"]]
    parameters.charge["charge_c"] = [[[value * (1 + slope_share) for value in row] for row in end]
                                     for end in parameters.charge["charge_c"]]
    return parameters


@pytest.mark.parametrize("preset_mv, slope_share, quantity", [(15.0, 0.045, "preset voltage"),
                                                              (7.5, 0.09, "charge slope")])
def test_saved_difference_takes_the_worst_quantity(preset_mv, slope_share, quantity):
    # 15 mV is 3 of the 5 mV tolerance and 9% is 3 of the 3% one, against 1.5 for the other
    worst, found = model_bench.saved_difference(shifted(preset_mv, slope_share), synthetic())
    assert worst == pytest.approx(3.0, rel=1e-6)
    assert found[quantity][0] == pytest.approx(3.0, rel=1e-6)
    others = {"preset voltage", "charge slope"} - {quantity}
    assert found[others.pop()][0] == pytest.approx(1.5, rel=1e-6)


def test_saved_difference_is_relative_to_the_saved_value():
    # A slope 6% low reads 6% of the saved slope, 2 tolerances, in either direction
    assert model_bench.saved_difference(shifted(slope_share=-0.06), synthetic())[0] == pytest.approx(2.0, rel=1e-6)
    assert model_bench.saved_difference(synthetic(), shifted(slope_share=-0.06))[0] == pytest.approx(
        0.06 / 0.94 / 0.03, rel=1e-6)


def test_saved_parameters_of_another_corner_or_trims_fail():
    other = synthetic()
    other.corner = "ss"
    with pytest.raises(ValueError, match="corner ss, not tt"):
        model_bench.saved_difference(synthetic(), other)
    fewer = synthetic()
    for key in ("skew_s", "charge_c", "source_a", "sink_a"):
        fewer.charge[key] = [row[1:] for row in fewer.charge[key]]
    fewer.charge["trims"] = fewer.charge["trims"][1:]
    with pytest.raises(ValueError, match="trim -8"):
        model_bench.saved_difference(synthetic(), fewer)


def test_saved_parameters_printed(tmp_path, capsys):
    path = tmp_path / "loop_tt.json"
    shifted(preset_mv=2.0).save(path)
    assert model_bench.saved_parameters(synthetic(), path) == pytest.approx(0.4, rel=1e-6)
    out = capsys.readouterr().out
    assert "saved_parameters = 0.4000" in out
    assert "model: saved preset voltage: 0.400 of its 0.005 V tolerance" in out


@pytest.mark.parametrize("damage", ["missing", "truncated", "no charge"])
def test_garbled_saved_parameters_print_nan(tmp_path, capsys, damage):
    import json
    path = tmp_path / "loop_tt.json"
    if damage != "missing":
        synthetic().save(path)
    if damage == "truncated":
        path.write_text(path.read_text()[:300])
    if damage == "no charge":
        data = json.loads(path.read_text())
        del data["charge"]
        path.write_text(json.dumps(data))
    assert math.isnan(model_bench.saved_parameters(synthetic(), path))
    assert "saved_parameters = nan" in capsys.readouterr().out


def test_cases_name_their_commit(tmp_path):
    runs, cases = copy_setup(tmp_path, {"tt": "tt", "ss": "ss", "ff": "ff"})
    model_bench.copy_cases(runs, cases)
    from model import params
    source = params.LoopParameters.load(cases / "loop_tt.json").source
    assert source.startswith("generated by python3 -m model.model_bench --cases")
    assert ", copied on commit " in source or source.endswith("copied on an unknown commit")
