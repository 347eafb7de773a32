# Tests of the loop parameter fits and tables
import json
from pathlib import Path

import numpy as np
import pytest

from loop_fixture import synthetic
from model import params


# Filter fit

def filter_admittance(r, c1, c2, frequency):
    s = 2j * np.pi * frequency
    return s * c2 + s * c1 / (1 + s * r * c1)


def test_filter_fit_known_answer():
    frequency = np.logspace(4, 9, 51)
    fit = params.fit_filter(frequency, filter_admittance(8.5e3, 45e-12, 1.2e-12, frequency))
    assert fit["r_ohm"] == pytest.approx(8.5e3, rel=1e-4)
    assert fit["c1_f"] == pytest.approx(45e-12, rel=1e-4)
    assert fit["c2_f"] == pytest.approx(1.2e-12, rel=1e-4)


def test_filter_fit_keeps_c1_and_c2_apart():
    frequency = np.logspace(4, 9, 51)
    fit = params.fit_filter(frequency, filter_admittance(4.25e3, 2.4e-12, 90e-12, frequency))
    assert fit["c1_f"] == pytest.approx(2.4e-12, rel=1e-3)
    assert fit["c2_f"] == pytest.approx(90e-12, rel=1e-3)


def test_filter_fit_rejects_a_plain_capacitor():
    frequency = np.logspace(4, 9, 51)
    with pytest.raises(ValueError):
        params.fit_filter(frequency, 2j * np.pi * frequency * 45e-12 + 1e-3 * np.sin(frequency))


def test_filter_fit_rejects_nan():
    frequency = np.logspace(4, 9, 51)
    admittance = filter_admittance(8.5e3, 45e-12, 1.2e-12, frequency)
    admittance[10] = np.nan
    with pytest.raises(ValueError, match="finite"):
        params.fit_filter(frequency, admittance)


# Gate network fit

def gate_transfer(alpha, tau, frequency):
    s = 2j * np.pi * frequency
    return s * alpha * tau / (1 + s * tau)


@pytest.mark.parametrize("alpha, tau", [(0.2, 65e-9), (0.08, 6.5e-9)])
def test_gate_fit_known_answer(alpha, tau):
    frequency = np.logspace(5, 10, 51)
    fitted = params.fit_gate(frequency, gate_transfer(alpha, tau, frequency))
    assert fitted[0] == pytest.approx(alpha, rel=1e-3)
    assert fitted[1] == pytest.approx(tau, rel=1e-3)


def test_gate_fit_rejects_gain_above_one():
    frequency = np.logspace(5, 10, 51)
    with pytest.raises(ValueError, match="outside"):
        params.fit_gate(frequency, gate_transfer(1.5, 65e-9, frequency))


def test_gate_fit_rejects_two_poles():
    frequency = np.logspace(5, 10, 51)
    s = 2j * np.pi * frequency
    with pytest.raises(ValueError, match="single pole"):
        params.fit_gate(frequency, gate_transfer(0.2, 65e-9, frequency) / (1 + s * 20e-9) ** 2)


# Comparator trip points

def comparator_sweep(on, off, inverted=False):
    up = np.linspace(0.3, 1.5, 601)
    down = up[::-1]
    if inverted:
        return {"out": [(up, np.where(up < on, 1.8, 0.0)), (down, np.where(down < off, 1.8, 0.0))]}
    return {"out": [(up, np.where(up > on, 1.8, 0.0)), (down, np.where(down > off, 1.8, 0.0))]}


def test_trip_points_in_sweep_order():
    up, down = params.trip_points(comparator_sweep(1.30, 1.27), "out", 0.9)
    assert up == pytest.approx(1.30, abs=2e-3)
    assert down == pytest.approx(1.27, abs=2e-3)


def test_trip_points_of_an_inverted_output():
    up, down = params.trip_points(comparator_sweep(0.53, 0.50, inverted=True), "out", 0.9)
    assert up == pytest.approx(0.53, abs=2e-3)
    assert down == pytest.approx(0.50, abs=2e-3)


def test_trip_points_reject_a_stuck_output():
    sweep = comparator_sweep(1.30, 1.27)
    sweep["out"][0] = (sweep["out"][0][0], np.zeros(601))
    with pytest.raises(RuntimeError, match="0 times"):
        params.trip_points(sweep, "out", 0.9)


# Search rules

def bank(step=40e6, top=4.3e9):
    return [top - step * code for code in params.CODES]


def test_search_keeps_highest_code_still_fast():
    # 4.0 GHz sits between code 7 (4.02) and 8 (3.98): only 7 counts 128 or more with no error
    assert params.reachable_codes(bank(), 4.0e9, error=0) == [7]


def test_count_error_adds_the_neighbours():
    codes = params.reachable_codes(bank(), 4.0e9)
    assert 7 in codes and 6 in codes and 8 in codes
    assert all(5 <= code <= 9 for code in codes)


def test_search_reaches_both_ends():
    assert params.reachable_codes(bank(), 3.0e9, error=0) == [15]
    assert params.reachable_codes(bank(), 5.0e9, error=0) == [0]


def test_search_rejects_a_short_bank():
    with pytest.raises(ValueError, match="16 needed"):
        params.reachable_codes(bank()[:8], 4.0e9)


# Netlist helpers

NETLIST = """* cells
.subckt yc_cp vdd vss up upb dn dnb out ibias
+ t0 t1 t2 t3
.ends
.subckt yc_lpf vctl vss
.ends
"""


def test_ports_with_continuation():
    assert params.subckt_ports(NETLIST, "yc_cp") == \
        ["vdd", "vss", "up", "upb", "dn", "dnb", "out", "ibias", "t0", "t1", "t2", "t3"]


def test_missing_subckt_fails():
    with pytest.raises(ValueError, match="yc_pfd"):
        params.subckt_ports(NETLIST, "yc_pfd")


def test_instance_by_name_and_unknown_port():
    assert params.instance("xlpf", "yc_lpf", ["vctl", "vss"], {"vss": "0", "vctl": "n1"}) == "xlpf n1 0 yc_lpf"
    with pytest.raises(ValueError, match="gate_bias"):
        params.instance("xb", "yc_bank", ["vctl", "gate_bias"], {"vctl": "vctl"})


# Tables and their file

def test_curve_blend_follows_the_preset():
    parameters = synthetic(drift=-0.002)
    # Halfway in temperature the curve has moved with Vp, so 4.0 GHz still sits at Vp
    middle = 0.5 * (params.ENDS[0] + params.ENDS[1])
    vp = parameters.preset_voltage(middle)
    assert float(parameters.frequency(8, vp, middle)) == pytest.approx(4.0e9, rel=1e-6)
    assert parameters.gain(8, vp, middle) == pytest.approx(-250e6, rel=1e-3)


def test_code_without_curve_is_shifted_by_its_bank_offset():
    parameters = synthetic()
    parameters.curves = [curve for curve in parameters.curves if curve["code"] == 8]
    frequency = float(parameters.frequency(6, 0.9, 27.0))
    assert frequency == pytest.approx(4.08e9, rel=1e-6)
    # The shift is constant in 1/f^2, so the faster band has the larger gain
    assert abs(parameters.gain(6, 0.9, 27.0)) > abs(parameters.gain(8, 0.9, 27.0))


def test_pump_table_in_both_directions():
    parameters = synthetic(mismatch=0.1)
    source, sink = parameters.pump_currents(-8, 0.9, 27.0)
    assert sink == pytest.approx(100e-6)
    assert source == pytest.approx(110e-6)
    assert parameters.pump_currents(7, 0.9, 27.0)[1] == pytest.approx(287.5e-6)


def test_pump_follows_temperature():
    # The hot end carries 40% more, so the middle of the range carries 20% more
    parameters = synthetic()
    parameters.pump["sink_a"][1] = [[value * 1.4 for value in row] for row in parameters.pump["sink_a"][1]]
    assert parameters.pump_currents(0, 0.9, -40.0)[1] == pytest.approx(200e-6)
    assert parameters.pump_currents(0, 0.9, 125.0)[1] == pytest.approx(280e-6)
    assert parameters.pump_currents(0, 0.9, 42.5)[1] == pytest.approx(240e-6)


def test_save_and_load(tmp_path):
    path = tmp_path / "loop.json"
    synthetic().save(path)
    loaded = params.LoopParameters.load(path)
    assert loaded.source == "synthetic loop for tests"
    assert loaded.filter == synthetic().filter


@pytest.mark.parametrize("change, message", [
    (lambda data: data.pop("pump"), "missing pump"),
    (lambda data: data.update(source=""), "source"),
    (lambda data: data["filter"].update(r_ohm=-1.0), "r_ohm"),
    (lambda data: data["pump"]["sink_a"][0][3].__setitem__(1, 0.0), "sink_a"),
    (lambda data: data["pump"].pop("temperatures"), "1 or more temperatures"),
    (lambda data: data["curves"][0]["vctl"].reverse(), "garbled"),
])
def test_garbled_file_fails(tmp_path, change, message):
    path = tmp_path / "loop.json"
    synthetic().save(path)
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError, match=message):
        params.LoopParameters.load(path)


def test_truncated_file_fails(tmp_path):
    path = tmp_path / "loop.json"
    synthetic().save(path)
    path.write_text(path.read_text()[:200])
    with pytest.raises(ValueError, match="not JSON"):
        params.LoopParameters.load(path)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_saved_corner_cases_load(corner):
    path = params.ROOT / "tests" / "cases" / f"loop_{corner}.json"
    parameters = params.LoopParameters.load(path)
    assert parameters.corner == corner
    assert parameters.source.startswith("generated by python3 -m model.model_bench --cases")
    assert 3.5e9 < float(parameters.frequency(8, 0.9, parameters.temperature)) < 4.5e9


# Simulator output files

def test_columns_of_a_downward_sweep(tmp_path):
    path = tmp_path / "down.txt"
    path.write_text("1.7 1.8 0.0\n1.6 1.8 0.0\n1.5 0.0 0.0\n")
    sweep, (high, low) = params._columns(path, 2)
    assert list(sweep) == [1.7, 1.6, 1.5]
    assert list(high) == [1.8, 1.8, 0.0]


def test_columns_with_a_missing_vector_fail(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text("1.7 1.8\n1.6 1.8\n")
    with pytest.raises(RuntimeError, match="3 are needed"):
        params._columns(path, 2)


def test_columns_of_a_missing_file_fail(tmp_path):
    with pytest.raises(RuntimeError, match="no such file"):
        params._columns(tmp_path / "absent.txt", 2)


def test_wire_load_is_read_from_the_loop_level():
    assert 1e-15 <= params._wire_load() <= 200e-15


def test_gain_comparators_without_their_own_trip_points():
    # A window without gain comparators trips at the preset's levels; a preset without levels at Vp offsets
    parameters = synthetic()
    for key in [key for key in parameters.window if key.startswith("gain_")]:
        del parameters.window[key]
    assert parameters.assumed_levels
    assert parameters.thresholds(27.0)["gain_low"][0] == pytest.approx(0.8)
    parameters.preset["level_low"] = None
    assert parameters.thresholds(27.0)["gain_low"][0] == pytest.approx(0.9 + params.ASSUMED_LEVELS["low"])


def test_filter_resistance_follows_temperature():
    parameters = synthetic()
    parameters.filter.update(r_cold_ohm=8.0e3, r_hot_ohm=9.0e3)
    assert parameters.resistance(-40) == pytest.approx(8.0e3)
    assert parameters.resistance(125) == pytest.approx(9.0e3)
    assert parameters.resistance(42.5) == pytest.approx(8.5e3)
    parameters.filter.update(r_cold_ohm=9.0e3, r_hot_ohm=8.0e3)
    assert parameters.resistance(-40) == pytest.approx(9.0e3)
    assert parameters.noise_inputs(6, 0.9, 125, 0)["r_ohm"] == pytest.approx(8.0e3)


def test_filter_resistance_without_ends_is_the_corner_value():
    parameters = synthetic()
    parameters.filter.pop("r_cold_ohm", None)
    parameters.filter.pop("r_hot_ohm", None)
    assert parameters.resistance(125) == parameters.filter["r_ohm"]


def test_command_needs_folder_and_output():
    assert params.main([]) == 2
    assert params.main(["model", "parameters.json", "0"]) == 2
    assert params.main(["model", "parameters.json", "two"]) == 2


@pytest.mark.parametrize("trims", [["8"], ["-9"], ["-5", "-5"], ["five"], ["-5", "1.5"]])
def test_command_rejects_other_trims(trims):
    assert params.main(["model", "parameters.json", "2", *trims]) == 2


def test_command_measures_the_given_trims(tmp_path, monkeypatch):
    taken = {}

    def measure(folder, trims=None, parallel=None):
        taken.update(trims=trims, parallel=parallel)
        raise RuntimeError("stopped")

    monkeypatch.setattr(params, "measure", measure)
    assert params.main([str(tmp_path), str(tmp_path / "parameters.json"), "2", "-5", "3"]) == 1
    assert taken == {"trims": [-5, 3], "parallel": 2}
    assert params.main([str(tmp_path), str(tmp_path / "parameters.json"), "2"]) == 1
    assert taken == {"trims": None, "parallel": 2}


def test_command_without_corner_fails(tmp_path, monkeypatch):
    for name in ("SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert params.main([str(tmp_path / "model"), str(tmp_path / "parameters.json")]) == 1
    assert not (tmp_path / "parameters.json").exists()



# Charge a cycle

def test_pulse_charge_inside_and_beyond_the_table():
    # Twice the DC current within 30 ps, the DC current beyond, and the DC current past the last point
    parameters = synthetic(charge_gain=2.0)
    assert parameters.pulse_charge(0, 10e-12, 0.9, 27.0) == pytest.approx(200e-6 * 20e-12, rel=1e-9)
    assert parameters.pulse_charge(0, 100e-12, 0.9, 27.0) == pytest.approx(200e-6 * 130e-12, rel=1e-9)
    assert parameters.pulse_charge(0, 500e-12, 0.9, 27.0) == pytest.approx(200e-6 * 530e-12, rel=1e-9)
    assert parameters.pulse_charge(0, -500e-12, 0.9, 27.0) == pytest.approx(-200e-6 * 530e-12, rel=1e-9)


def test_pulse_charge_takes_the_source_current_for_an_early_fb():
    parameters = synthetic(mismatch=0.1)
    assert parameters.pulse_charge(0, -100e-12, 0.9, 27.0) == pytest.approx(-220e-6 * 100e-12, rel=1e-9)
    assert parameters.pulse_charge(0, 100e-12, 0.9, 27.0) == pytest.approx(200e-6 * 100e-12, rel=1e-9)
    assert parameters.pulse_charge(0, -600e-12, 0.9, 27.0) == pytest.approx(-220e-6 * 600e-12, rel=1e-9)


def test_slope_and_zero_skew_known_answer():
    parameters = synthetic(charge_gain=2.0, charge_offset=6e-12)
    assert parameters.slope(0, 0.9, 27.0) == pytest.approx(400e-6, rel=1e-6)
    assert parameters.slope(-8, 0.9, 27.0) == pytest.approx(200e-6, rel=1e-6)
    assert parameters.zero_skew(0, 27.0) == pytest.approx(6e-12, abs=1e-15)
    assert parameters.pulse_charge(0, 0.0, 0.9, 27.0) == pytest.approx(-2 * 200e-6 * 6e-12, rel=1e-9)


def test_linear_loop_takes_the_slope_as_icp():
    assert synthetic(charge_gain=2.0).noise_inputs(8, 0.9, 27.0, 0)["icp_a"] == pytest.approx(400e-6, rel=1e-6)
    assert synthetic().noise_inputs(8, 0.9, 27.0, 0)["icp_a"] == pytest.approx(200e-6, rel=1e-6)


def test_charge_follows_temperature():
    # The hot end carries 40% more charge, so the middle of the range carries 20% more
    parameters = synthetic()
    parameters.charge["charge_c"][1] = [[value * 1.4 for value in row] for row in parameters.charge["charge_c"][1]]
    for end, factor in ((-40.0, 1.0), (125.0, 1.4), (42.5, 1.2)):
        assert parameters.slope(0, 0.9, end) == pytest.approx(factor * 200e-6, rel=1e-6)
        assert parameters.pulse_charge(0, 20e-12, 0.9, end) == pytest.approx(factor * 4e-15, rel=1e-6)


def test_charge_follows_vctl_by_the_dc_current():
    # The pump carries 20% less at 0.45 V, so the charge and its slope do too
    parameters = synthetic()
    parameters.pump = json.loads(json.dumps(parameters.pump))
    for table in ("source_a", "sink_a"):
        for end in range(2):
            for row in parameters.pump[table][end]:
                row[0] *= 0.8
    assert parameters.slope(0, 0.45, 27.0) == pytest.approx(160e-6, rel=1e-6)
    assert parameters.pulse_charge(0, -20e-12, 0.45, 27.0) == pytest.approx(-0.8 * 4e-15, rel=1e-6)
    assert parameters.slope(0, 1.35, 27.0) == pytest.approx(200e-6, rel=1e-6)


def test_trim_without_a_charge_table_fails():
    parameters = synthetic()
    for key in ("skew_s", "charge_c", "source_a", "sink_a"):
        parameters.charge[key] = [row[:2] for row in parameters.charge[key]]
    parameters.charge["trims"] = parameters.charge["trims"][:2]
    parameters.check()
    with pytest.raises(ValueError, match="trim 0 has no measured charge"):
        parameters.slope(0, 0.9, 27.0)
    with pytest.raises(ValueError, match="trim 0 has no measured charge"):
        parameters.pulse_charge(0, 10e-12, 0.9, 27.0)


def garble(key, change):
    def apply(data):
        change(data["charge"][key])
    return apply


@pytest.mark.parametrize("change, message", [
    (lambda data: data.pop("charge"), "missing charge"),
    (lambda data: data["charge"].pop("sink_a"), "lacks sink_a"),
    (garble("charge_c", lambda rows: rows[0].__setitem__(3, [-value for value in rows[0][3]])), "negative to positive"),
    (garble("skew_s", lambda rows: rows[1][2].reverse()), "rising skews"),
    (garble("charge_c", lambda rows: rows[1][4].pop()), "each with a charge"),
    (garble("source_a", lambda rows: rows[0].pop()), "source_a"),
    (garble("sink_a", lambda rows: rows[1].__setitem__(0, -1e-6)), "sink_a"),
    (garble("trims", lambda trims: trims.__setitem__(1, trims[0])), "distinct"),
    (garble("trims", lambda trims: trims.__setitem__(0, 9)), "distinct"),
    (garble("temperatures", lambda ends: ends.reverse()), "rising temperatures"),
    (garble("charge_c", lambda rows: rows[0][0].__setitem__(5, float("nan"))), "finite"),
])
def test_garbled_charge_table_fails(tmp_path, change, message):
    path = tmp_path / "loop.json"
    synthetic().save(path)
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError, match=message):
        params.LoopParameters.load(path)


def test_charge_trims_are_the_search_and_the_table():
    assert params.charge_trims((-5, -4, -4)) == [-5, -4, 0]
    assert params.charge_trims((3, 0, -2)) == [-2, 0, 3]
    assert params.SEARCH_TRIM in params.charge_trims()


def fake_charge(monkeypatch, fail=None):
    from model import charge

    def run_charge(header, netlist, folder, name, vdd, trim, vctl, skews, temperature=None, period=None, node=None):
        # The model's tables come from the loop's own node at the reference's period
        assert period == params.CHARGE_PERIOD == 8e-9 and node == "loop"
        if name == fail:
            raise RuntimeError(f"{name} failed")
        current = 100e-6 * (1 + 0.05 * trim) * (2 if temperature > 0 else 1)
        ordered = np.array(skews)[::-1] + 0.1e-12
        return ordered, current * ordered

    def run_dc(header, netlist, folder, name, vdd, trim, vctl, temperature=None):
        return 100e-6 * (1 + 0.05 * trim), 99e-6 * (1 + 0.05 * trim)

    monkeypatch.setattr(charge, "run_charge", run_charge)
    monkeypatch.setattr(charge, "run_dc", run_dc)


@pytest.mark.parametrize("parallel", [None, 2])
def test_charge_run_gathers_a_table(monkeypatch, tmp_path, parallel):
    fake_charge(monkeypatch)
    table = params.charge_run("header", "netlist", tmp_path, 1.8, [-4, 0], parallel=parallel)
    assert table["trims"] == [-4, 0] and table["temperatures"] == [-40.0, 125.0]
    skews = table["skew_s"][1][0]
    assert skews == sorted(skews) and len(skews) == len(params._charge_module().PULSE_SKEWS)
    assert table["charge_c"][1][0][-1] == pytest.approx(2 * 80e-6 * skews[-1])
    assert table["charge_c"][0][1][0] == pytest.approx(100e-6 * skews[0])
    assert table["sink_a"][0] == pytest.approx([79.2e-6, 99e-6])


def test_charge_run_fails_with_a_failed_run(monkeypatch, tmp_path):
    fake_charge(monkeypatch, fail="charge_4_p125c")
    with pytest.raises(RuntimeError, match="charge_4_p125c failed"):
        params.charge_run("header", "netlist", tmp_path, 1.8, [-4, 0])


# Parameters measured at one temperature

def single_end(parameters, end_index, band=8):
    """The set at one end of parameters only, with the band's curve and no bank or supply table."""
    end = params.ENDS[end_index]
    data = parameters.__dict__
    charge = {key: ([value[end_index]] if key in ("skew_s", "charge_c", "source_a", "sink_a") else value)
              for key, value in data["charge"].items()}
    charge["temperatures"] = [end]
    node = dict(data["node"], temperatures=[end], capacitance_f=[data["node"]["capacitance_f"][end_index]],
                alpha=[data["node"]["alpha"][end_index]], tau_s=[data["node"]["tau_s"][end_index]])
    pump = dict(data["pump"], temperatures=[end], source_a=[data["pump"]["source_a"][end_index]],
                sink_a=[data["pump"]["sink_a"][end_index]])
    curves = [curve for curve in data["curves"] if curve["code"] == band and curve["temperature"] == end]
    return params.LoopParameters(source="one end of the synthetic loop", corner="ss", vdd=1.8, temperature=end,
                                 preset=data["preset"], bank=None, curves=curves, supply=None, pump=pump,
                                 filter=data["filter"], node=node, window=data["window"], charge=charge)


@pytest.mark.parametrize("end_index", [0, 1])
def test_a_single_end_gives_what_both_ends_give_there(end_index):
    from model import loop
    both = synthetic(gain=-300e6, drift=1e-3, charge_gain=1.2, charge_offset=3e-12, mismatch=0.02)
    both.check()
    one = single_end(both, end_index, band=7)
    one.check()
    end = params.ENDS[end_index]
    assert one.frequency(7, 0.8, end, 1.8) == pytest.approx(both.frequency(7, 0.8, end, 1.8), rel=1e-12)
    assert one.pulse_charge(-5, -40e-12, 0.8, end) == pytest.approx(both.pulse_charge(-5, -40e-12, 0.8, end))
    assert one.slope(-5, 0.8, end) == pytest.approx(both.slope(-5, 0.8, end))
    assert one.pump_currents(3, 1.1, end) == pytest.approx(both.pump_currents(3, 1.1, end))
    step_one = loop.phase_step(one, 7, 0.85, end, 300e-12, 40, trim=-5)
    step_both = loop.phase_step(both, 7, 0.85, end, 300e-12, 40, trim=-5)
    assert np.allclose(step_one, step_both, rtol=0, atol=1e-15)


def test_a_single_end_fails_at_another_temperature_or_supply():
    one = single_end(synthetic(gain=-300e6), 1, band=7)
    with pytest.raises(ValueError, match="125 C alone cannot give 27 C"):
        one.pulse_charge(-5, 10e-12, 0.9, 27.0)
    with pytest.raises(ValueError, match="125 C alone cannot give -40 C"):
        one.frequency(7, 0.9, -40.0)
    with pytest.raises(ValueError, match="no supply pushing"):
        one.frequency(7, 0.9, 125.0, 1.71)
    with pytest.raises(ValueError, match="no bank table"):
        one.band_frequencies(125.0)
    with pytest.raises(ValueError, match="no bank table"):
        one.frequency(8, 0.9, 125.0)


def test_a_charge_table_at_three_temperatures_fails():
    table = dict(synthetic().charge)
    table["temperatures"] = [-40.0, 27.0, 125.0]
    with pytest.raises(ValueError, match="one or two rising temperatures"):
        params.check_charge(table)


@pytest.mark.parametrize("arguments", [[], ["model", "p.json", "7"], ["model", "p.json", "16", "-5"],
                                       ["model", "p.json", "7", "-9"], ["model", "p.json", "seven", "-5"],
                                       ["model", "p.json", "7", "-5", "3"]])
def test_step_command_rejects_other_bands_and_trims(arguments):
    assert params.main(["--step", *arguments]) == 2


def test_step_command_measures_its_band_and_trim(tmp_path, monkeypatch):
    taken = {}

    def measure_step(folder, band, trim, vctl):
        taken.update(band=band, trim=trim, vctl=vctl)
        raise RuntimeError("stopped")

    monkeypatch.setattr(params, "measure_step", measure_step)
    assert params.main(["--step", str(tmp_path), str(tmp_path / "p.json"), "7", "-5"]) == 1
    assert taken == {"band": 7, "trim": -5, "vctl": params.CHARGE_VCTL}
    assert params.main(["--step", str(tmp_path), str(tmp_path / "p.json"), "7", "-5", "0.62"]) == 1
    assert taken["vctl"] == 0.62


@pytest.mark.parametrize("vctl", ["0.1", "1.7", "high"])
def test_step_command_rejects_a_lock_voltage_off_the_window(tmp_path, vctl):
    assert params.main(["--step", str(tmp_path), str(tmp_path / "p.json"), "7", "-5", vctl]) == 2


def test_step_command_without_corner_fails(tmp_path, monkeypatch):
    for name in ("SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert params.main(["--step", str(tmp_path / "model"), str(tmp_path / "p.json"), "7", "-5"]) == 1
    assert not (tmp_path / "p.json").exists()


def test_the_step_is_measured_at_the_ends_that_the_model_uses():
    assert params.step_ends(125.0) == (125.0,)
    assert params.step_ends(-40.0) == (-40.0,)
    assert params.step_ends(27.0) == params.ENDS
    assert params.step_ends(124.0) == params.ENDS


def test_corner_needs_its_supply_and_temperature(monkeypatch, tmp_path):
    print("params: the parameter benches fail without the corner's supply and temperature")
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* tt\n")
    spice = Path(__file__).resolve().parents[1] / "spice"
    netlist.write_text("".join((spice / f"{cell}.spice").read_text()
                               for cell in ("yc_bias", "yc_cp", "yc_lpf", "yc_preset", "yc_window")))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    monkeypatch.setenv("SIGNOFF_VDD", "1.71")
    monkeypatch.setenv("SIGNOFF_TEMP", "125")
    _, _, _, corner, vdd, temperature = params._corner()
    assert (corner, vdd, temperature) == ("ss", 1.71, 125.0)
    monkeypatch.delenv("SIGNOFF_TEMP")
    with pytest.raises(RuntimeError, match="must name the corner"):
        params._corner()


# Charge slopes near lock across the window

def with_slopes(parameters, rows, trims=(-5,), voltages=(0.45, 0.9, 1.35)):
    count = len(parameters.charge["temperatures"])
    parameters.charge["slopes"] = {"vctl": list(voltages), "trims": list(trims), "slope_a": [rows] * count}
    return parameters


@pytest.mark.parametrize("rows, low, high", [([[100e-6, 150e-6, 160e-6]], 2 / 3, 16 / 15),
                                             ([[160e-6, 150e-6, 100e-6]], 16 / 15, 2 / 3)])
def test_slope_follows_the_measured_slopes_across_the_window(rows, low, high):
    parameters = with_slopes(synthetic(), rows)
    parameters.check()
    middle = parameters.slope(-5, 0.9, 27.0)
    assert parameters.slope(-5, 0.45, 27.0) / middle == pytest.approx(low)
    assert parameters.slope(-5, 1.35, 27.0) / middle == pytest.approx(high)
    assert parameters.slope(-5, 0.675, 27.0) / middle == pytest.approx((1 + low) / 2)
    assert parameters.slope(-5, 0.3, 27.0) / middle == pytest.approx(low)
    assert parameters.pulse_charge(-5, 200e-12, 0.45, 27.0) / parameters.pulse_charge(-5, 200e-12, 0.9, 27.0) == \
        pytest.approx(low)


def test_trim_without_slopes_keeps_the_dc_ratio():
    plain = synthetic()
    parameters = with_slopes(synthetic(), [[100e-6, 150e-6, 160e-6]])
    assert parameters.slope(-4, 0.45, 27.0) == pytest.approx(plain.slope(-4, 0.45, 27.0))


@pytest.mark.parametrize("change", [
    lambda slopes: slopes.update(vctl=[0.45, 1.35, 1.5]),
    lambda slopes: slopes.update(vctl=[1.35, 0.9, 0.45]),
    lambda slopes: slopes.update(trims=[9]),
    lambda slopes: slopes.update(slope_a=[[[100e-6, -150e-6, 160e-6]]] * 2),
    lambda slopes: slopes.update(slope_a=[[[100e-6, 150e-6]]] * 2),
    lambda slopes: slopes.pop("slope_a"),
])
def test_garbled_slopes_fail(change):
    parameters = with_slopes(synthetic(), [[100e-6, 150e-6, 160e-6]])
    change(parameters.charge["slopes"])
    with pytest.raises(ValueError):
        parameters.check()
