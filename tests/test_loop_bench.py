# Loop bench measurement tests

import math
from pathlib import Path

import numpy as np
import pytest

from model import loop_bench

PERIOD = 8e-9


def edges(errors):
    """Reference edges every period, and feedback edges off by the given errors."""
    reference = PERIOD * (3 + np.arange(len(errors)))
    return reference, reference + np.asarray(errors)


def decaying(last):
    """A 300 ps step that settles to the given last 16 errors."""
    start = [-300e-12, -150e-12, 80e-12, 40e-12]
    return np.array(start + list(last))


def test_worst_of_last_cycles_is_taken():
    last = [2e-12] * 15 + [7e-12]
    errors, worst = loop_bench.settled_errors(*edges(decaying(last)))
    assert worst == pytest.approx(7e-12, abs=1e-15)
    assert errors[0] == pytest.approx(-300e-12, abs=1e-15)


def test_worst_in_either_order_and_sign():
    first = [-9e-12] + [3e-12] * 15
    final = [3e-12] * 15 + [-9e-12]
    for last in (first, final):
        _, worst = loop_bench.settled_errors(*edges(decaying(last)))
        assert worst == pytest.approx(9e-12, abs=1e-15)


def test_earlier_cycles_do_not_count():
    _, worst = loop_bench.settled_errors(*edges(decaying([1e-12] * 16)))
    assert worst == pytest.approx(1e-12, abs=1e-15)


def test_doubled_error_reads_double():
    _, single = loop_bench.settled_errors(*edges(decaying([5e-12] * 16)))
    _, double = loop_bench.settled_errors(*edges(decaying([10e-12] * 16)))
    assert double == pytest.approx(2 * single, rel=1e-9)


def test_start_with_the_wrong_sign_fails():
    errors = decaying([1e-12] * 16)
    errors[0] = 300e-12
    with pytest.raises(ValueError):
        loop_bench.settled_errors(*edges(errors))


def test_too_few_edges_fail():
    with pytest.raises(ValueError):
        loop_bench.settled_errors(*edges(decaying([1e-12] * 5)))


def test_missing_edges_fail():
    with pytest.raises(ValueError):
        loop_bench.settled_errors(np.array([]), np.array([1e-9]))


def test_supply_power_sign():
    assert loop_bench.supply_power(-8.8e-3, 1.8) == pytest.approx(15.84e-3)
    with pytest.raises(ValueError):
        loop_bench.supply_power(8.8e-3, 1.8)


# Period error before release

def test_period_error_takes_last_cycle_before_release():
    edges = [10e-9, 18e-9, 26.003e-9, 34.010e-9]
    assert loop_bench.period_error(edges, 30e-9) == pytest.approx(3e-12, abs=1e-16)
    assert loop_bench.period_error(edges, 40e-9) == pytest.approx(7e-12, abs=1e-16)
    assert loop_bench.period_error(edges[::-1], 30e-9) == pytest.approx(3e-12, abs=1e-16)


def test_period_error_sign_follows_a_slow_feedback():
    fast = [0.0, PERIOD - 4e-12]
    slow = [0.0, PERIOD + 4e-12]
    assert loop_bench.period_error(fast, 1e-6) == pytest.approx(-4e-12, abs=1e-16)
    assert loop_bench.period_error(slow, 1e-6) == pytest.approx(4e-12, abs=1e-16)


def test_period_error_needs_two_edges():
    with pytest.raises(ValueError, match="1 feedback edges"):
        loop_bench.period_error([10e-9, 18e-9], 12e-9)


# Mean before release

def test_mean_before_of_a_ramp():
    time = np.linspace(0.0, 100e-9, 1001)
    ramp = time / 100e-9
    assert loop_bench.mean_before(time, ramp, 50e-9) == pytest.approx(0.46, abs=1e-9)
    assert loop_bench.mean_before(time, 2 * ramp, 50e-9, span=20e-9) == pytest.approx(0.8, abs=1e-9)


def test_mean_before_outside_the_record_fails():
    time = np.linspace(10e-9, 100e-9, 91)
    with pytest.raises(ValueError, match="covers"):
        loop_bench.mean_before(time, np.ones_like(time), 15e-9)
    with pytest.raises(ValueError, match="covers"):
        loop_bench.mean_before(time, np.ones_like(time), 120e-9)


# Start point

def test_line_crossing_known_answer():
    assert loop_bench.line_crossing([0.9, 1.0], [4.02e9, 3.99e9], 4.0e9) == pytest.approx(0.9 + 0.2 / 3)
    assert loop_bench.line_crossing([1.0, 0.9], [3.99e9, 4.02e9], 4.0e9) == pytest.approx(0.9 + 0.2 / 3)


def test_line_crossing_without_slope_fails():
    with pytest.raises(ValueError, match="no slope"):
        loop_bench.line_crossing([0.9, 1.0], [4.0e9, 4.0e9], 4.0e9)


def test_settled_frequency_places_runs_by_gate_offset():
    rows = [(0.9, 0.01, 4.00e9), (0.95, 0.01, 3.99e9)]
    assert loop_bench.settled_frequency(rows, 0.9) == pytest.approx(3.998e9, rel=1e-9)
    assert loop_bench.settled_frequency(rows[::-1], 0.9) == pytest.approx(3.998e9, rel=1e-9)


def test_oscillator_rows_known_and_garbled():
    points = [(6, 0.9), (6, 0.95)]
    figures = {"f_0": 4.01e9, "gate_0": 0.012, "vctl_0": 0.897, "amp_0": 0.6, "cm_0": 0.8, "grow_0": 1.01,
               "f_1": 3.99e9, "gate_1": 0.011, "vctl_1": 0.948, "amp_1": 0.6, "cm_1": 0.8, "grow_1": 0.99}
    assert loop_bench.oscillator_rows(figures, points) == [(0.897, 0.012, 4.01e9), (0.948, 0.011, 3.99e9)]
    with pytest.raises(RuntimeError, match="no gate_1"):
        loop_bench.oscillator_rows({key: value for key, value in figures.items() if key != "gate_1"}, points)
    with pytest.raises(RuntimeError, match="no vctl_1"):
        loop_bench.oscillator_rows({key: value for key, value in figures.items() if key != "vctl_1"}, points)
    with pytest.raises(RuntimeError, match="no oscillation"):
        loop_bench.oscillator_rows({**figures, "f_1": 2e6}, points)
    with pytest.raises(RuntimeError, match="sat at 0.4000"):
        loop_bench.oscillator_rows({**figures, "vctl_0": 0.4}, points)


def test_ring_down_fails_the_oscillator_rows():
    points = [(6, 0.9)]
    figures = {"f_0": 4.01e9, "gate_0": 0.012, "vctl_0": 0.897, "amp_0": 0.3, "cm_0": 0.8, "grow_0": 0.6}
    with pytest.raises(RuntimeError, match="does not sustain"):
        loop_bench.oscillator_rows(figures, points)


def test_oscillator_deck_reads_the_swing_at_the_loop_level(monkeypatch, tmp_path):
    for name in ("header", "cells"):
        (tmp_path / f"{name}.spice").write_text("* empty\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    deck = loop_bench.oscillator_deck(1.8, [(6, 0.9), (7, 0.95)])
    assert deck.count("meas tran swing_late pp v(xpll.tank_p)") == 2
    assert "let grow_1 = swing_late/swing_early" in deck
    assert "meas tran gate_n avg v(xpll.xvco.xbank.var_n)" in deck
    assert "meas tran vctl_1 avg v(xpll.vctl)" in deck


# Deliberate start error

@pytest.mark.parametrize("text, volts", [("", 0.0), ("20", 0.02), ("-20", -0.02), (" 5.5 ", 0.0055)])
def test_start_error_reads_millivolts(monkeypatch, text, volts):
    monkeypatch.setenv(loop_bench.START_ERROR, text)
    assert loop_bench.start_error() == pytest.approx(volts)


@pytest.mark.parametrize("text", ["twenty", "nan", "500"])
def test_start_error_rejects_garbage(monkeypatch, text):
    monkeypatch.setenv(loop_bench.START_ERROR, text)
    with pytest.raises(ValueError):
        loop_bench.start_error()


# Model agreement, against a linear stand-in for the model's phase step

def stand_in(scale, cycles=60, step=300e-12):
    """A type-2 loop sampled once a reference cycle, with its gain multiplied by scale."""
    error, integral, errors = -step, 0.0, []
    for _ in range(cycles):
        errors.append(error)
        integral += 0.02 * scale * error
        error = error - 0.25 * scale * error - integral
    return np.array(errors)


def test_stand_in_settles():
    errors = stand_in(1.0)
    assert errors[0] == pytest.approx(-300e-12)
    assert np.max(np.abs(errors[-16:])) < 10e-12


def test_trajectory_difference_known_answer_in_both_orders():
    transistor = stand_in(1.0)
    for index in (1, -1):
        model = transistor.copy()
        model[index] += 15e-12
        assert loop_bench.trajectory_difference(transistor, model) == pytest.approx(5.0)
        assert loop_bench.trajectory_difference(model, transistor) == pytest.approx(5.0)


def test_trajectory_difference_doubles_with_the_gap():
    transistor = stand_in(1.0)
    single = loop_bench.trajectory_difference(transistor, transistor + 6e-12 * (np.arange(60) > 0))
    double = loop_bench.trajectory_difference(transistor, transistor + 12e-12 * (np.arange(60) > 0))
    assert double == pytest.approx(2 * single) and single == pytest.approx(2.0)


@pytest.mark.parametrize("scale", [0.6, 1.0, 1.37, 2.2])
def test_gain_fit_recovers_a_known_scale(scale):
    assert loop_bench.fit_gain_scale(stand_in(scale), stand_in) == pytest.approx(scale, rel=1e-3)


def test_gain_fit_at_the_range_end_fails():
    with pytest.raises(ValueError, match="no gain scale"):
        loop_bench.fit_gain_scale(stand_in(6.0), stand_in)


def test_gain_fit_rejects_a_model_of_another_length():
    with pytest.raises(ValueError, match="edges for"):
        loop_bench.fit_gain_scale(stand_in(1.0), lambda scale: stand_in(scale, cycles=40))


def test_agreement_takes_the_larger_difference():
    transistor = stand_in(1.0)
    model = transistor + 9e-12 * (np.arange(60) > 0)
    assert loop_bench.agreement(transistor, model, 1.05) == pytest.approx(5.0)
    assert loop_bench.agreement(transistor, model, 0.9) == pytest.approx(10.0)
    assert loop_bench.agreement(transistor, model, 1.18) == pytest.approx(18.0)


def test_agreement_rejects_a_bad_scale():
    with pytest.raises(ValueError, match="gain scale"):
        loop_bench.agreement(stand_in(1.0), stand_in(1.0), float("nan"))
    with pytest.raises(ValueError, match="gain scale"):
        loop_bench.agreement(stand_in(1.0), stand_in(1.0), -1.0)


@pytest.mark.parametrize("values, message", [
    ([-300e-12], "at least 2"),
    ([[-300e-12, 0.0]], "at least 2"),
    ([-300e-12, float("nan")], "finite"),
    ([300e-12, 0.0], "starts at 300.0 ps"),
    ([-150e-12, 0.0], "starts at -150.0 ps"),
])
def test_garbled_trajectory_fails(values, message):
    with pytest.raises(ValueError, match=message):
        loop_bench.trajectory_difference(values, stand_in(1.0, cycles=len(values)))


def test_trajectories_of_unequal_length_fail():
    with pytest.raises(ValueError, match="60 edges and the model 40"):
        loop_bench.trajectory_difference(stand_in(1.0), stand_in(1.0, cycles=40))


# Instances wired by port name

def test_ports_follow_continuation_lines(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("* cells\n.subckt yc_other a b\n.ends\n.subckt yc_preset vdd vss en\n+ vctl ibias"
                    " level_low level_high w=1\n.ends yc_preset\n")
    ports = loop_bench.subckt_ports(path, "yc_preset")
    assert ports == ["vdd", "vss", "en", "vctl", "ibias", "level_low", "level_high"]
    with pytest.raises(ValueError, match="no subcircuit yc_pll"):
        loop_bench.subckt_ports(path, "yc_pll")


def test_instance_wires_by_name_and_rejects_unknown_ports():
    connections = {"vdd": "vdd", "vss": "0", "vctl": "node"}
    assert loop_bench.instance("x1", "yc_lpf", ["vctl", "vss"], connections) == "x1 node 0 yc_lpf"
    with pytest.raises(ValueError, match="bias_out"):
        loop_bench.instance("x1", "yc_lpf", ["vctl", "bias_out"], connections)


def test_level_netlist_takes_the_pll_ports(monkeypatch, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        (tmp_path / name).write_text("* empty\n")
        monkeypatch.setenv(name, str(tmp_path / name))
    text = loop_bench.level_netlist(1.8, "0", "0")
    line = next(line for line in text.splitlines() if line.startswith("xpll "))
    ports = loop_bench.subckt_ports(loop_bench.ROOT / "spice" / "yc_pll.spice", "yc_pll")
    assert len(line.split()) == len(ports) + 2
    assert line.split()[1:4] == ["vdd", "0", "ref"]


# Pump trim from the logic's table

PACKAGE = """package yc_pkg;
  localparam logic signed [3:0] TRIM_BELOW = -4'sd3;
  localparam logic signed [3:0] TRIM_BETWEEN = 4'sd0;
  localparam logic signed [3:0] TRIM_ABOVE = 4'sd5;
endpackage
"""


def test_trim_table_reads_signed_codes(tmp_path):
    path = tmp_path / "yc_pkg.sv"
    path.write_text(PACKAGE)
    assert loop_bench.trim_table(path) == {"below": -3, "between": 0, "above": 5}


@pytest.mark.parametrize("text, message", [
    (PACKAGE.replace("TRIM_ABOVE", "TRIM_HIGH"), "TRIM_ABOVE"),
    (PACKAGE.replace("4'sd5", "4'sd9"), "outside"),
    (PACKAGE.replace("4'sd5", "five"), "TRIM_ABOVE"),
])
def test_trim_table_garbled_fails(tmp_path, text, message):
    path = tmp_path / "yc_pkg.sv"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        loop_bench.trim_table(path)


def test_trim_table_missing_fails(tmp_path):
    with pytest.raises(RuntimeError, match="no trim table"):
        loop_bench.trim_table(tmp_path / "yc_pkg.sv")


@pytest.mark.parametrize("code, bits", [(1, [1, 0, 0, 0]), (4, [0, 0, 1, 0]), (-8, [0, 0, 0, 1]),
                                        (7, [1, 1, 1, 0]), (-1, [1, 1, 1, 1]), (-3, [1, 0, 1, 1])])
def test_trim_bits_are_twos_complement_from_t0(code, bits):
    assert loop_bench.trim_bits(code) == bits


@pytest.mark.parametrize("code", [8, -9, 1.5])
def test_trim_bits_reject_other_codes(code):
    with pytest.raises(ValueError):
        loop_bench.trim_bits(code)


def test_comparator_reading_counts_the_asserted_comparators():
    text = loop_bench.comparator_reading(1.8)
    assert "let outcome = (gain_low_v gt 0.9) + (gain_high_v gt 0.9)" in text
    assert "avg v(gain_low) from=5.600000e-08 to=6.400000e-08" in text


TABLE = {"below": -5, "between": -5, "above": -4}


def test_main_run_must_read_an_outcome_of_its_trim():
    loop_bench.check_outcome(TABLE, -5, 1.0)
    loop_bench.check_outcome(TABLE, -5, 0.0)
    loop_bench.check_outcome(TABLE, -4, 2.0)
    with pytest.raises(RuntimeError, match="read above at the hold, which sets trim -4, but the run held trim -5"):
        loop_bench.check_outcome(TABLE, -5, 2.0)
    with pytest.raises(RuntimeError, match="read below at the hold, which sets trim -5, but the run held trim -4"):
        loop_bench.check_outcome(TABLE, -4, 0.0)
    for reading in (float("nan"), 1.5, 3.0, -1.0):
        with pytest.raises(RuntimeError, match="not one of"):
            loop_bench.check_outcome(TABLE, -5, reading)


def test_trim_is_held_from_the_start(monkeypatch, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        (tmp_path / name).write_text("* empty\n")
        monkeypatch.setenv(name, str(tmp_path / name))
    table = {"below": -5, "between": -4, "above": 0}
    deck = loop_bench.loop_deck(1.8, 6, 0.95, 0.0, 600e-9, "loop.txt", table, trim=-5)
    sources = [line for line in deck.splitlines() if line.startswith("vt")]
    assert sources == ["vt0 t0 0 1.8", "vt1 t1 0 1.8", "vt2 t2 0 0", "vt3 t3 0 1.8"]
    assert "alter vt" not in deck and "let trim_code = -5" in deck
    control = deck[deck.index(".control"):]
    assert control.index("let outcome") < control.index("resume")
    plain = loop_bench.loop_deck(1.8, 6, 0.95, 0.0, 600e-9, "loop.txt")
    assert [line for line in plain.splitlines() if line.startswith("vt")] == [f"vt{bit} t{bit} 0 0" for bit in range(4)]
    assert "let outcome" not in plain


def test_loop_deck_saves_what_the_trim_step_reads(monkeypatch, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        (tmp_path / name).write_text("* empty\n")
        monkeypatch.setenv(name, str(tmp_path / name))
    table = {"below": -7, "between": -7, "above": 0}
    deck = loop_bench.loop_deck(1.8, 6, 0.95, 0.0, 600e-9, "loop.txt", table)
    saved = next(line for line in deck.splitlines() if line.startswith(".save")).split()
    assert "v(gain_low)" in saved and "v(gain_high)" in saved
    plain = loop_bench.loop_deck(1.8, 6, 0.95, 0.0, 600e-9, "loop.txt")
    saved = next(line for line in plain.splitlines() if line.startswith(".save")).split()
    assert "v(gain_low)" not in saved and "trim_code = 0" in plain


def test_start_sag_is_held_voltage_less_measured():
    points = [(10, 1.05), (10, 1.11)]
    rows = [(1.00, 0.0, 4.02e9), (1.08, 0.0, 3.99e9)]
    assert loop_bench.start_sag(points, rows) == pytest.approx(0.04)
    assert loop_bench.start_sag(points[::-1], rows[::-1]) == pytest.approx(0.04)
    assert loop_bench.start_sag([(10, 0.95)], [(1.0, 0.0, 4e9)]) == pytest.approx(-0.05)
    with pytest.raises(ValueError, match="pair up"):
        loop_bench.start_sag(points, rows[:1])


def test_failed_block_runs_fail_with_their_last_line(tmp_path):
    import subprocess
    import sys
    (tmp_path / "model.log").write_text("")
    with open(tmp_path / "model.log", "w") as log:
        process = subprocess.Popen([sys.executable, "-c", "import sys; print('pump run failed'); sys.exit(3)"],
                                   stdout=log)
    with pytest.raises(RuntimeError, match="exited with 3: pump run failed"):
        loop_bench.finish_parameters(tmp_path, process)


def test_block_runs_without_parameter_file_fail(tmp_path):
    import subprocess
    import sys
    (tmp_path / "model.log").write_text("")
    process = subprocess.Popen([sys.executable, "-c", "pass"])
    with pytest.raises(ValueError, match="no such parameter file"):
        loop_bench.finish_parameters(tmp_path, process)


def test_probe_moves_the_prediction_to_the_lock():
    # 2.52 ps short at 0.8481 V and -360 MHz/V runs 1.26 MHz fast, so the lock lies 3.5 mV higher
    assert loop_bench.probe_lock(0.8481, -2.52e-12, -360e6) == pytest.approx(0.8481 + 0.0035, abs=1e-6)
    # A slow hold moves it lower, and a positive gain turns the direction
    assert loop_bench.probe_lock(0.8481, 2.52e-12, -360e6) == pytest.approx(0.8481 - 0.0035, abs=1e-6)
    assert loop_bench.probe_lock(0.8481, 2.52e-12, 360e6) == pytest.approx(0.8481 + 0.0035, abs=1e-6)
    # Twice the gain halves the move
    assert loop_bench.probe_lock(0.8481, -2.52e-12, -720e6) == pytest.approx(0.8481 + 0.00175, abs=1e-6)


@pytest.mark.parametrize("error, gain", [(float("nan"), -360e6), (5e-9, -360e6), (-2.5e-12, 0.0),
                                         (-2.5e-12, float("inf")), (-60e-12, -360e6)])
def test_probe_that_places_nothing_fails(error, gain):
    with pytest.raises(ValueError):
        loop_bench.probe_lock(0.8481, error, gain)


def retrim_run(tmp_path, outcome, trim):
    """A real ngspice control block that sets outcome and runs the retrim lines of TABLE at trim."""
    from model import spicerun
    deck = "\n".join(["* retrim check", "r1 a 0 1k", "v1 a 0 1", ".control", f"let outcome = {outcome}",
                      loop_bench.retrim_lines(TABLE, trim), "let went_on = 1", "print went_on", "quit", ".endc",
                      ".end"])
    return spicerun.measures(spicerun.run(deck, tmp_path, f"retrim_{outcome}_{trim + 8}"))


@pytest.mark.parametrize("outcome, trim, retrim", [(0, -5, None), (1, -5, None), (2, -5, -4), (2, -4, None),
                                                   (0, -4, -5), (1, -4, -5)])
def test_a_run_stops_at_the_hold_where_its_comparators_set_another_trim(tmp_path, outcome, trim, retrim):
    figures = retrim_run(tmp_path, outcome, trim)
    if retrim is None:
        assert "retrim" not in figures and figures["went_on"] == 1
    else:
        assert figures["retrim"] == retrim and "went_on" not in figures


def test_no_retrim_without_a_table():
    assert loop_bench.retrim_lines(None, 0) == ""


def logs_of(tmp_path, texts):
    """A stand-in for spicerun.run that returns logs with the given texts in turn, and the tracked trims."""
    runs = []

    def run(deck, folder, name):
        path = tmp_path / f"{name}_{len(runs)}.log"
        path.write_text(texts[len(runs)])
        runs.append(deck)
        return path

    return run, runs


DONE = "release = 6.8e-08\ni_vdd_avg = -0.011\noutcome = {outcome}\n"


def test_main_run_runs_again_at_the_trim_that_its_comparators_set(tmp_path, monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        (tmp_path / name).write_text("* empty\n")
        monkeypatch.setenv(name, str(tmp_path / name))
    run, runs = logs_of(tmp_path, ["release = 6.8e-08\noutcome = 2\nretrim = -4\n", DONE.format(outcome=2)])
    monkeypatch.setattr(loop_bench.spicerun, "run", run)
    started = []
    figures, trim = loop_bench.main_run(tmp_path, 1.8, 6, 0.95, 0.0, 80e-9, TABLE, 0.0, -5,
                                        lambda band, trim: started.append((band, trim)))
    assert trim == -4 and started == [(6, -5), (6, -4)] and len(runs) == 2
    assert "vt2 t2 0 1.8" in runs[1] and "vt2 t2 0 0" in runs[0]
    assert figures["i_vdd_avg"] == -0.011

    # A run that agrees with its trim goes once
    run, runs = logs_of(tmp_path, [DONE.format(outcome=0)])
    monkeypatch.setattr(loop_bench.spicerun, "run", run)
    assert loop_bench.main_run(tmp_path, 1.8, 6, 0.95, 0.0, 80e-9, TABLE, 0.0, -5)[1] == -5 and len(runs) == 1


@pytest.mark.parametrize("texts, message", [
    (["retrim = -4\n", "retrim = -5\n"], "read trim -5 at the hold again"),
    (["retrim = 3\n"], "does not hold"),
    (["release = 6.8e-08\noutcome = 0\n"], "missing measures: i_vdd_avg"),
])
def test_main_run_that_cannot_settle_its_trim_fails(tmp_path, monkeypatch, texts, message):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        (tmp_path / name).write_text("* empty\n")
        monkeypatch.setenv(name, str(tmp_path / name))
    run, _ = logs_of(tmp_path, texts)
    monkeypatch.setattr(loop_bench.spicerun, "run", run)
    with pytest.raises(RuntimeError, match=message):
        loop_bench.main_run(tmp_path, 1.8, 6, 0.95, 0.0, 80e-9, TABLE, 0.0, -5)


def test_stopped_block_runs_take_their_children_with_them(tmp_path):
    import os
    import subprocess
    import sys
    import time
    child = tmp_path / "child.pid"
    script = (f"import subprocess, sys, time\np = subprocess.Popen([sys.executable, '-c', 'import time; time.sleep(60)'])\n"
              f"open({str(child)!r}, 'w').write(str(p.pid))\ntime.sleep(60)\n")
    process = subprocess.Popen([sys.executable, "-c", script], start_new_session=True)
    for _ in range(100):
        if child.is_file() and child.read_text():
            break
        time.sleep(0.05)
    grandchild = int(child.read_text())
    loop_bench.stop_parameters(process)
    assert process.returncode is not None
    for _ in range(100):
        try:
            os.kill(grandchild, 0)
        except ProcessLookupError:
            break
        time.sleep(0.05)
    else:
        pytest.fail("the block runs' child outlived them")


def test_probe_deck_ends_at_the_hold(monkeypatch, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        (tmp_path / name).write_text("* empty\n")
        monkeypatch.setenv(name, str(tmp_path / name))
    probe = loop_bench.loop_deck(1.8, 6, 0.95, 0.0, 80e-9, "probe.txt", probe=True)
    control = probe[probe.index(".control"):]
    assert "hold_period" in control.split("quit")[0]
    assert control.index("quit") < control.index("resume")
    plain = loop_bench.loop_deck(1.8, 6, 0.95, 0.0, 600e-9, "loop.txt")
    plain_control = plain[plain.index(".control"):]
    assert plain_control.index("resume") < plain_control.index("quit")


def test_transient_fallback_fails(tmp_path):
    log = tmp_path / "loop.log"
    log.write_text("Note: Starting source stepping\nWarning: source stepping failed\nNote: Transient op started\n")
    with pytest.raises(RuntimeError, match="transient op"):
        loop_bench.held_start(log)
    log.write_text("Note: Starting source stepping\nNote: Source stepping completed\n")
    assert loop_bench.held_start(log) == log
    with pytest.raises(OSError):
        loop_bench.held_start(tmp_path / "missing.log")


def test_probe_reads_the_comparators_before_it_ends(monkeypatch, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        (tmp_path / name).write_text("* empty\n")
        monkeypatch.setenv(name, str(tmp_path / name))
    table = {"below": -5, "between": -4, "above": 0}
    probe = loop_bench.loop_deck(1.8, 6, 0.95, 0.0, 80e-9, "probe.txt", table, probe=True)
    control = probe[probe.index(".control"):]
    assert control.index("print outcome") < control.index("quit")


# Charge a cycle in the running loop

def filter_record(charges, skews, c_node=2e-12, c1=45e-12, period=8e-9):
    """vctl and vc1 of a filter that takes charges[k] out in a step at each reference edge, the voltages then shared."""
    edges = 10e-9 + period * np.arange(len(charges))
    time = np.linspace(0.0, edges[-1] + period, 20001)
    total = np.zeros_like(time)
    for edge, charge in zip(edges, charges):
        total -= charge * (time >= edge)
    # Split the held charge between the two capacitors as a settled filter would
    vctl = 0.9 + total / (c_node + c1)
    return time, vctl, vctl.copy(), edges, edges + np.array(skews)


def test_loop_charges_known_answer():
    skews = [-40e-12, -10e-12, 5e-12, 30e-12]
    charges = [-12e-15, -3e-15, 1.5e-15, 9e-15]
    time, vctl, vc1, refs, fbs = filter_record(charges, skews)
    measured_skews, measured = loop_bench.loop_charges(time, vctl, vc1, refs, fbs, 2e-12, 45e-12)
    assert measured_skews == pytest.approx(skews, abs=1e-15)
    assert measured == pytest.approx(charges, rel=1e-6)


def test_loop_charges_ignore_the_tank_ripple():
    # 60 mV at 8 GHz on vctl, which a sample a period apart would alias into tens of fC
    skews = [-40e-12, -10e-12, 5e-12, 30e-12]
    charges = [-12e-15, -3e-15, 1.5e-15, 9e-15]
    time, vctl, vc1, refs, fbs = filter_record(charges, skews)
    rippled = vctl + 0.06 * np.sin(2 * np.pi * 8.03e9 * time)
    _, measured = loop_bench.loop_charges(time, rippled, vc1, refs, fbs, 2e-12, 45e-12)
    assert measured == pytest.approx(charges, abs=0.3e-15)


def test_loop_charges_skip_edges_without_a_whole_period():
    time, vctl, vc1, refs, fbs = filter_record([1e-15] * 5, [5e-12] * 5)
    extra = np.concatenate([[1e-9], refs, [time[-1] - 1e-9]])
    skews, _ = loop_bench.loop_charges(time, vctl, vc1, extra, fbs, 2e-12, 45e-12)
    assert len(skews) == 5


@pytest.mark.parametrize("c_node, c1", [(0.0, 45e-12), (2e-12, -1.0)])
def test_loop_charges_need_capacitances(c_node, c1):
    time, vctl, vc1, refs, fbs = filter_record([1e-15] * 4, [5e-12] * 4)
    with pytest.raises(ValueError, match="positive"):
        loop_bench.loop_charges(time, vctl, vc1, refs, fbs, c_node, c1)


def test_loop_charges_need_fb_edges():
    time, vctl, vc1, refs, fbs = filter_record([1e-15] * 4, [5e-12] * 4)
    with pytest.raises(ValueError):
        loop_bench.loop_charges(time, vctl, vc1, refs, fbs + 4.5e-9, 2e-12, 45e-12)
    with pytest.raises(ValueError):
        loop_bench.loop_charges(time, vctl, vc1, refs[:2], fbs, 2e-12, 45e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_charge_line_known_answer(order):
    # 250 uA a ps of skew through zero at +4 ps, the far cycles left out, in either order
    skews = np.array([-300, -50, -20, 0, 10, 30, 45, 200])[::order] * 1e-12
    charges = np.where(np.abs(skews) <= 60e-12, 250e-6 * (skews - 4e-12), 0.0)
    slope, zero = loop_bench.charge_line(skews, charges, 60e-12)
    assert slope == pytest.approx(250e-6, rel=1e-9)
    assert zero == pytest.approx(4e-12, abs=1e-16)


def test_charge_line_of_a_falling_or_thin_record_fails():
    skews = np.array([-20, 0, 20]) * 1e-12
    with pytest.raises(ValueError, match="falls"):
        loop_bench.charge_line(skews, -250e-6 * skews, 60e-12)
    with pytest.raises(ValueError, match="too few"):
        loop_bench.charge_line(np.array([-20, 100, 200]) * 1e-12, np.zeros(3), 60e-12)


def test_loop_charge_against_the_table():
    # A loop whose pump delivers 0.6 of the table's charge at every skew
    from loop_fixture import synthetic

    parameters = synthetic(charge_gain=2.0)
    skews = [-200e-12, -100e-12, -30e-12, -10e-12, 0.0, 10e-12, 25e-12, 150e-12]
    table = [parameters.pulse_charge(0, skew, 0.9, 27.0) for skew in skews]
    c_node = parameters.node_capacitance(0.9, 27.0)
    time, vctl, vc1, refs, fbs = filter_record([0.6 * charge for charge in table], skews, c_node, 45e-12)
    record = {"time": time, "vctl": vctl, "vc1": vc1, "ref_edges": refs, "fb_edges": fbs}
    figures, rows = loop_bench.loop_charge_figures(parameters, record, 0, 0.9, 27.0)
    assert figures["table_charge_slope_ua"] == pytest.approx(400, rel=1e-3)
    assert figures["loop_charge_slope_ua"] == pytest.approx(240, rel=1e-3)
    assert figures["loop_charge_share_far"] == pytest.approx(0.6, rel=1e-3)
    assert rows.shape == (8, 3)


def test_block_runs_measure_the_step_at_the_loop_band_and_trim(monkeypatch, tmp_path):
    commands = []
    monkeypatch.setattr(loop_bench.subprocess, "Popen", lambda command, **options: commands.append(command))
    loop_bench.start_parameters(tmp_path, 7, -5, 0.8123)
    assert commands[0][2:] == ["model.params", "--step", str(tmp_path / "model"), str(tmp_path / "parameters.json"),
                               "7", "-5", "0.8123"]


def test_gmin_stepping_is_skipped_at_ff_only():
    assert loop_bench.gmin_steps("ff") == " gminsteps=0"
    assert loop_bench.gmin_steps("tt") == ""
    assert loop_bench.gmin_steps("ss") == ""


def test_block_runs_add_their_ngspice_time(tmp_path, monkeypatch):
    import shutil
    import subprocess
    import sys
    from model import spicerun
    shutil.copy(Path(__file__).parent / "cases" / "loop_tt.json", tmp_path / "parameters.json")
    monkeypatch.setattr(spicerun, "_CPU", {"runs": 2, "seconds": 1.0})
    (tmp_path / "model.log").write_text("model: done\nngspice_runs = 40\nngspice_cpu_s = 812.5\ncpu_s = 830.0\n")
    process = subprocess.Popen([sys.executable, "-c", "pass"])
    assert loop_bench.finish_parameters(tmp_path, process).corner == "tt"
    assert spicerun._CPU == {"runs": 42, "seconds": 813.5}

    # A log without the figures fails
    (tmp_path / "model.log").write_text("model: done\ncpu_s = 830.0\n")
    process = subprocess.Popen([sys.executable, "-c", "pass"])
    with pytest.raises(RuntimeError, match="missing measures: ngspice_runs, ngspice_cpu_s"):
        loop_bench.finish_parameters(tmp_path, process)


def test_first_guess_extends_the_line_through_two_runs():
    # Runs at 0.80 and 0.85 V with gates 20 and 30 mV high read 4.010 and 3.990 GHz: settled at 0.78 and 0.82 V
    rows = [(0.80, 0.02, 4.010e9), (0.85, 0.03, 3.990e9)]
    guess, kick = loop_bench.first_guess(rows, 3.98e9)
    assert guess == pytest.approx(0.84, abs=1e-9)
    assert kick == pytest.approx(0.028)
    assert loop_bench.first_guess(rows[::-1], 3.98e9)[0] == pytest.approx(0.84, abs=1e-9)
    assert loop_bench.first_guess(rows, 4.0e9)[0] == pytest.approx(0.80, abs=1e-9)
    with pytest.raises(ValueError):
        loop_bench.first_guess(rows[:1])
    with pytest.raises(ValueError, match="no slope"):
        loop_bench.first_guess([(0.80, 0.0, 4.0e9), (0.85, 0.0, 4.0e9)])


def test_start_point_takes_the_search_runs_and_else_a_grid(monkeypatch, tmp_path):
    asked = []

    def run_oscillator(folder, vdd, points, name, gate_start=0.0):
        asked.append(name)
        # A straight curve of 4.0 GHz at 0.85 V falling 400 MHz/V, gates settled
        return [(vctl, 0.0, 4.0e9 - 400e6 * (vctl - 0.85)) for _, vctl in points]

    monkeypatch.setattr(loop_bench, "run_oscillator", run_oscillator)
    search = {7: [(0.80, 0.0, 4.02e9), (0.85, 0.0, 4.0e9)]}
    vctl, _, _, gain = loop_bench.start_point(tmp_path, 1.8, 7, search)
    assert asked == ["start_fine"] and vctl == pytest.approx(0.85) and gain == pytest.approx(-400e6)
    asked.clear()
    assert loop_bench.start_point(tmp_path, 1.8, 0, search)[0] == pytest.approx(0.85)
    assert asked == ["start_coarse", "start_fine"]


# Quiet start and judged window

def slow_root_offset(gain, current, r_ohm, c1_f, step=loop_bench.LATE):
    """The second-order loop's offset that nulls its slow root, in vctl."""
    slope = abs(gain) / loop_bench.F_TARGET
    a = slope * r_ohm * current / loop_bench.PERIOD
    b = slope * current / (loop_bench.PERIOD * c1_f)
    slow = (-a + math.sqrt(a * a - 4 * b)) / 2
    return math.copysign(-slow * step / slope, gain)


@pytest.mark.parametrize("gain", [-360e6, 360e6, -720e6])
def test_quiet_start_matches_the_second_order_loop(gain):
    expected = slow_root_offset(gain, 150e-6, 8.5e3, 45e-12)
    offset = loop_bench.quiet_start(gain, 150e-6, 8.5e3, 45e-12, 1e-16)
    assert offset == pytest.approx(expected, rel=2e-3)
    assert math.copysign(1, offset) == math.copysign(1, gain)


def test_quiet_start_follows_the_step_and_the_zero():
    base = loop_bench.quiet_start(-360e6, 150e-6, 8.5e3, 45e-12, 1.5e-12)
    assert loop_bench.quiet_start(-360e6, 150e-6, 8.5e3, 45e-12, 1.5e-12, step=600e-12) == pytest.approx(2 * base)
    assert abs(loop_bench.quiet_start(-360e6, 150e-6, 17e3, 45e-12, 1.5e-12)) < 0.7 * abs(base)


@pytest.mark.parametrize("figures", [(0.0, 150e-6, 8.5e3, 45e-12, 1.5e-12), (-360e6, -150e-6, 8.5e3, 45e-12, 1.5e-12),
                                     (-360e6, 150e-6, math.nan, 45e-12, 1.5e-12), (-360e6, 150e-6, 8.5e3, 0.0, 1.5e-12)])
def test_quiet_start_rejects_garbled_figures(figures):
    with pytest.raises(ValueError):
        loop_bench.quiet_start(*figures)


@pytest.mark.parametrize("sign", [1, -1])
def test_judged_window_starts_after_the_tail(sign):
    edges = np.arange(60)
    model = 3e-12 + sign * 10e-12 * np.exp(-edges / 10) * np.cos(edges)
    start = loop_bench.judged_window(model, 3e-12, cycles=16)
    tail = np.abs(model - 3e-12)
    assert tail[start - 1] > 1e-12 and np.all(tail[start:] <= 1e-12)
    assert 15 <= start <= 24


def test_judged_window_settled_from_the_start_and_too_late():
    assert loop_bench.judged_window(np.full(20, 2e-12), 2.5e-12, cycles=16) == 0
    with pytest.raises(ValueError, match="settled"):
        loop_bench.judged_window(np.r_[np.full(10, 5e-12), np.zeros(10)], 0.0, cycles=16)
    with pytest.raises(ValueError):
        loop_bench.judged_window(np.r_[np.zeros(19), np.nan], 0.0, cycles=16)


def test_window_error_takes_the_worst_inside_the_window_only():
    errors = np.array([-300, 50, 4, -9, 7, 80]) * 1e-12
    assert loop_bench.window_error(errors, 2, cycles=3) == pytest.approx(9e-12)
    assert loop_bench.window_error(-errors[::-1], 1, cycles=3) == pytest.approx(9e-12)
    with pytest.raises(ValueError):
        loop_bench.window_error(errors, 4, cycles=3)


@pytest.mark.parametrize("gain, offset, expected", [(-360e6, -11.734e-3, -8.44e-12), (-360e6, 11.734e-3, 8.46e-12),
                                                    (360e6, -11.734e-3, 8.46e-12), (-360e6, 0.0, 0.0)])
def test_planned_period_error_follows_the_start_offset(gain, offset, expected):
    assert loop_bench.planned_period_error(gain, offset) == pytest.approx(expected, abs=0.02e-12)


def test_planned_period_error_without_a_frequency_fails():
    with pytest.raises(ValueError):
        loop_bench.planned_period_error(-4e9, 1.0)


def test_quiet_start_takes_the_real_part_for_a_complex_pair():
    # Half the pump current of the ff lock point puts the two slow poles on a complex pair
    offset = loop_bench.quiet_start(-358e6, 75e-6, 7.6e3, 43e-12, 1.5e-12)
    assert math.isfinite(offset) and -40e-3 < offset < 0
