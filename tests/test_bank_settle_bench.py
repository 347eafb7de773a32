# Tests of the bank switch settling bench
import math

import numpy as np
import pytest

from model import bank_settle_bench as bench

PERIOD = 250e-12


def tank(stop, step=5e-12, period=PERIOD):
    time = np.arange(0.0, stop, step)
    return time, np.sin(2 * math.pi * time / period)


def decaying(time, edge, start, level, tau, period=PERIOD, swing=0.5):
    """A channel node that carries the tank's swing and moves from start to level with time constant tau."""
    after = np.clip(time - edge, 0.0, None)
    mean = level + (start - level) * np.exp(-after / tau)
    return mean + swing * np.sin(2 * math.pi * time / period)


def settle(node, time, tank_voltage, edge, stop):
    crossings = bench.rising_crossings(time, tank_voltage)
    ends, means = bench.period_means(time, node, crossings)
    return bench.settle_time(ends, means, edge, stop)


# Crossings and period means

def test_crossings_of_a_sine():
    time, value = tank(2e-9)
    crossings = bench.rising_crossings(time, value - 0.1)
    assert np.diff(crossings) == pytest.approx(PERIOD, rel=1e-6)
    assert crossings[0] == pytest.approx(PERIOD * math.asin(0.1) / (2 * math.pi), abs=0.2e-12)


def test_period_mean_removes_the_swing():
    time, value = tank(5e-9)
    crossings = bench.rising_crossings(time, value)
    _, means = bench.period_means(time, 0.75 + 0.6 * value, crossings)
    assert means == pytest.approx(0.75, abs=1e-4)


def test_period_mean_needs_two_crossings():
    time = np.linspace(0.0, 1e-9, 11)
    with pytest.raises(ValueError, match="no full period"):
        bench.period_means(time, time, np.array([0.5e-9]))


# Settling time

@pytest.mark.parametrize("start, level", [(0.0, 0.75), (1.2, 0.75), (0.75, 0.0)])
def test_settle_known_answer(start, level):
    # 750 mV with a 20 ns time constant comes within 10 mV after 20 ns times ln(75), 86.3 ns
    edge, stop = 40e-9, 400e-9
    time, tank_voltage = tank(stop)
    node = decaying(time, edge, start, level, 20e-9)
    expected = 20e-9 * math.log(abs(start - level) / 10e-3)
    measured, found = settle(node, time, tank_voltage, edge, stop)
    assert found == pytest.approx(level, abs=1e-4)
    assert measured == pytest.approx(expected, abs=PERIOD)


def test_settle_tells_a_doubled_time_constant():
    edge, stop = 40e-9, 500e-9
    time, tank_voltage = tank(stop)
    short, _ = settle(decaying(time, edge, 0.0, 0.75, 20e-9), time, tank_voltage, edge, stop)
    long, _ = settle(decaying(time, edge, 0.0, 0.75, 40e-9), time, tank_voltage, edge, stop)
    assert long == pytest.approx(2 * short, rel=0.01)


def test_settle_ignores_periods_before_the_edge():
    edge, stop = 100e-9, 300e-9
    time, tank_voltage = tank(stop)
    node = decaying(time, edge, 0.75, 0.75, 20e-9)
    node[time < edge] += 0.5
    measured, _ = settle(node, time, tank_voltage, edge, stop)
    assert measured < 2 * PERIOD


def test_settle_fails_while_the_level_drifts():
    # A 20 us time constant moves the level by 1.1 mV over the last 30 ns
    edge, stop = 40e-9, 400e-9
    time, tank_voltage = tank(stop)
    node = decaying(time, edge, 0.0, 0.75, 20e-6)
    with pytest.raises(ValueError, match="still moves"):
        settle(node, time, tank_voltage, edge, stop)


def test_settle_fails_without_a_tail():
    time, tank_voltage = tank(100e-9)
    node = decaying(time, 40e-9, 0.0, 0.75, 5e-9)
    with pytest.raises(ValueError, match="no full period"):
        settle(node, time, tank_voltage, 40e-9, 200e-9)


# Worst node

@pytest.mark.parametrize("times, name", [
    ({"a": 50e-9, "b": 120e-9}, "b"),
    ({"a": 120e-9, "b": 50e-9}, "a"),
])
def test_worst_takes_the_longest(times, name):
    assert bench.worst(times) == (name, times[name])


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        bench.worst({})


# Deck and waveform

def test_every_bit_steps_on_then_off():
    lines = ["vdd vdd 0 {vdd}"] + [f"vb{bit} b{bit} 0 {{bit{bit}*vdd}}" for bit in bench.BITS]
    switched = bench.switched_lines(lines)
    assert switched[0] == lines[0]
    for bit in bench.BITS:
        assert switched[bit + 1].startswith(f"vb{bit} b{bit} 0 pwl(0 0 ")
        assert f"{bench.OFF_AT + bench.EDGE:.6e} 0)" in switched[bit + 1]


def test_missing_bit_source_fails():
    lines = [f"vb{bit} b{bit} 0 {{bit{bit}*vdd}}" for bit in (0, 1, 3)]
    with pytest.raises(RuntimeError, match="vb0 to vb3"):
        bench.switched_lines(lines)


def write_wave(path, header, rows):
    path.write_text(header + "\n" + "\n".join(rows) + "\n")
    return path


def test_wave_is_read_by_name(tmp_path):
    names = ["v(tank_p)", "v(a)"]
    path = write_wave(tmp_path / "w.txt", "time v(tank_p) v(a)", [f"{k}e-12 {k} {2 * k}" for k in range(5)])
    data = bench.read_wave(path, names)
    assert data["v(a)"] == pytest.approx([0, 2, 4, 6, 8])


def test_missing_wave_fails(tmp_path):
    with pytest.raises(RuntimeError, match="no such file"):
        bench.read_wave(tmp_path / "none.txt", ["v(a)"])


def test_wrong_columns_fail(tmp_path):
    path = write_wave(tmp_path / "w.txt", "time v(b)", [f"{k}e-12 {k}" for k in range(5)])
    with pytest.raises(RuntimeError, match="expected time v\\(a\\)"):
        bench.read_wave(path, ["v(a)"])


def test_garbled_wave_fails(tmp_path):
    path = write_wave(tmp_path / "w.txt", "time v(a)", ["0 0", "1e-12 x", "2e-12 1", "3e-12 2"])
    with pytest.raises(RuntimeError):
        bench.read_wave(path, ["v(a)"])


def test_time_must_rise(tmp_path):
    path = write_wave(tmp_path / "w.txt", "time v(a)", ["0 0", "2e-12 1", "1e-12 1", "3e-12 2"])
    with pytest.raises(RuntimeError, match="does not rise"):
        bench.read_wave(path, ["v(a)"])
