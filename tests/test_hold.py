# Tests of the hold runs and the trim table
import pytest

from loop_fixture import synthetic
from model import hold

DRIFT = -0.002
TABLE = {"below": -5, "between": -4, "above": -4}


def test_hold_range_follows_the_lock_voltage():
    # Code 8 runs at 4.0 GHz at Vp, which moves 0.33 V over the ramp
    parameters = synthetic(drift=DRIFT)
    run = hold.hold_run(parameters, 4.0e9, -40.0, 8, TABLE)
    assert run.vctl_min == pytest.approx(0.9 + DRIFT * (125 - 27), abs=5e-3)
    assert run.vctl_max == pytest.approx(0.9 + DRIFT * (-40 - 27), abs=5e-3)
    assert run.slips == 0
    labels = [point.label for point in run.points]
    assert labels == ["released", "supply high", "far end", "back"]


def test_supply_step_moves_the_lock_point():
    parameters = synthetic()
    parameters.supply["hz_per_v"] = [50e6, 50e6]
    run = hold.hold_run(parameters, 4.0e9, 125.0, 8, TABLE)
    released, high = run.points[0], run.points[1]
    # 50 MHz/V over 0.18 V is 9 MHz, which 250 MHz/V takes back with 36 mV more vctl
    assert high.vctl - released.vctl == pytest.approx(0.036, abs=2e-3)


def test_search_codes_at_both_ends():
    parameters = synthetic(drift=DRIFT)
    codes, _ = hold.searched_codes(parameters, 4.0e9, -40.0, 1.71)
    assert 8 in codes and all(6 <= code <= 9 for code in codes)


def test_calibration_failure_counts_as_a_slip():
    # Code 0 runs at 4.032 GHz and counts 125 against 4.1 GHz, so the fifth window fails
    parameters = synthetic(step=4e6)
    runs = hold.hold_runs(parameters, report=lambda line: None, targets=(4.1e9,))
    assert len(runs) == 2
    assert all(run.cal_fail and run.band == 0 and run.slips == 1 for run in runs)


def test_loop_figures_scale_with_the_trim():
    parameters = synthetic()
    point = hold.LockPoint("released", 8, 0, 0.9, 27.0, 1.8)
    nominal, margin = hold.loop_figures(parameters, point)
    low, _ = hold.loop_figures(parameters, point, trim=-8)
    assert 2.9e6 < nominal < 3.5e6 and margin > 60
    assert 0.4 < low / nominal < 0.6


@pytest.mark.parametrize("order", [("below", "above"), ("above", "below")])
def test_trims_follow_the_gain(order):
    steep, flat = synthetic(gain=-400e6), synthetic(gain=-160e6)
    point = hold.LockPoint("released", 8, 0, 0.9, 27.0, 1.8)
    groups = {order[0]: [(steep, point)], order[1]: [(flat, point)]}
    table = hold.choose_trims(groups)
    assert table[order[0]] < 0 < table[order[1]]
    assert table["between"] == 0


def test_outcome_names():
    assert [hold.outcome(gain) for gain in range(4)] == ["below", "between", "between", "above"]


def test_trim_table_from_the_package(tmp_path):
    path = tmp_path / "yc_pkg.sv"
    path.write_text("localparam logic signed [3:0] TRIM_BELOW = 4'sd5;\n"
                    "localparam logic signed [3:0] TRIM_BETWEEN = 4'sd0;\n"
                    "localparam logic signed [3:0] TRIM_ABOVE = -4'sd3;\n")
    assert hold.read_trim_table(path) == {"below": 5, "between": 0, "above": -3}


def test_trim_table_missing_entry_fails(tmp_path):
    path = tmp_path / "yc_pkg.sv"
    path.write_text("localparam logic signed [3:0] TRIM_BELOW = 4'sd5;\n")
    with pytest.raises(ValueError, match="TRIM_BETWEEN"):
        hold.read_trim_table(path)


def test_trim_table_out_of_range_fails(tmp_path):
    path = tmp_path / "yc_pkg.sv"
    path.write_text("localparam logic signed [3:0] TRIM_BELOW = 4'sd9;\n"
                    "localparam logic signed [3:0] TRIM_BETWEEN = 4'sd0;\n"
                    "localparam logic signed [3:0] TRIM_ABOVE = 4'sd0;\n")
    with pytest.raises(ValueError, match="signed 4-bit"):
        hold.read_trim_table(path)


def test_loop_figures_follow_the_charge_slope():
    # Twice the slope at lock nearly doubles the bandwidth, whatever the DC current
    point = hold.LockPoint("released", 8, 0, 0.9, 27.0, 1.8)
    nominal, _ = hold.loop_figures(synthetic(), point)
    steep, _ = hold.loop_figures(synthetic(charge_gain=2.0), point)
    assert 1.6 < steep / nominal < 2.2


def only_trims(parameters, trims):
    """parameters with the charge table cut to trims."""
    columns = [parameters.charge["trims"].index(trim) for trim in trims]
    for key in ("skew_s", "charge_c", "source_a", "sink_a"):
        parameters.charge[key] = [[row[column] for column in columns] for row in parameters.charge[key]]
    parameters.charge["trims"] = list(trims)
    return parameters


@pytest.mark.parametrize("order", [("below", "above"), ("above", "below")])
def test_trims_are_chosen_from_the_measured_ones(order):
    # A slope twice the DC current wants half the current, but -8 is the lowest code measured in both sets
    steep = only_trims(synthetic(charge_gain=2.0, charge_span=1.0), [-8, -4, 0])
    plain = only_trims(synthetic(), [-8, -4, 0, 4])
    point = hold.LockPoint("released", 8, 0, 0.9, 27.0, 1.8)
    groups = {order[0]: [(steep, point)], order[1]: [(plain, point)]}
    assert hold.measured_trims(groups) == [-8, -4, 0]
    table = hold.choose_trims(groups)
    assert table[order[0]] == -8 and table[order[1]] == 0


def test_trims_without_a_common_measurement_fail():
    point = hold.LockPoint("released", 8, 0, 0.9, 27.0, 1.8)
    groups = {"below": [(only_trims(synthetic(), [-8]), point)], "above": [(only_trims(synthetic(), [0]), point)]}
    with pytest.raises(ValueError, match="every parameter set"):
        hold.choose_trims(groups)
    with pytest.raises(ValueError, match="no lock points"):
        hold.choose_trims({})
