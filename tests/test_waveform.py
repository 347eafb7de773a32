# Waveform measurement tests
import numpy as np
import pytest

from model import waveform

PERIOD = 8e-9
EDGE = 20e-12
STEP = 1e-12


def square(periods=10, period=PERIOD, duty=0.3, low=0.0, high=1.8, delay=1e-9):
    # Edges are centred on the switching instants, so half swing falls exactly on them.
    t = np.arange(0.0, delay + periods * period + STEP / 2, STEP)
    phase = np.mod(t - delay, period)
    up = np.clip((phase + EDGE / 2) / EDGE, 0.0, 1.0)
    down = np.clip((phase - duty * period + EDGE / 2) / EDGE, 0.0, 1.0)
    wrap = np.clip((phase - period + EDGE / 2) / EDGE, 0.0, 1.0)
    level = up - down + wrap
    level[t < delay - EDGE / 2] = 0.0
    return t, low + (high - low) * level


def write_pairs(path, t, *columns):
    table = np.column_stack([item for column in columns for item in (t, column)])
    np.savetxt(path, table, fmt="% .8e")
    return path


def write_single(path, t, *columns):
    np.savetxt(path, np.column_stack((t,) + columns), fmt="% .8e")
    return path


# Reading files

@pytest.mark.parametrize("writer", [write_pairs, write_single])
def test_read_keeps_column_order(tmp_path, writer):
    t, slow = square(period=2 * PERIOD, periods=5)
    fast = np.interp(t, *square(periods=10))
    path = writer(tmp_path / "wave_two.txt", t, slow, fast)
    time, (first, second) = waveform.read_wrdata(path, 2)
    assert waveform.frequency(time, first, 0.9) == pytest.approx(62.5e6, rel=1e-4)
    assert waveform.frequency(time, second, 0.9) == pytest.approx(125e6, rel=1e-4)


def test_read_skips_name_header(tmp_path):
    path = tmp_path / "wave_named.txt"
    path.write_text(" time  v(a)  v(b)\n 0.0 1.0 2.0\n 1.0 3.0 4.0\n")
    time, (a, b) = waveform.read_wrdata(path, 2)
    assert list(time) == [0.0, 1.0] and list(a) == [1.0, 3.0] and list(b) == [2.0, 4.0]


def test_read_merges_repeated_time(tmp_path):
    path = tmp_path / "wave_repeat.txt"
    path.write_text("0.0 0.0\n1.0 1.0\n1.0 2.0\n2.0 3.0\n")
    time, (value,) = waveform.read_wrdata(path, 1)
    assert list(time) == [0.0, 1.0, 2.0] and list(value) == [0.0, 2.0, 3.0]


@pytest.mark.parametrize("text, message", [
    ("", "data rows"),
    ("\n\n", "data rows"),
    ("0.0 1.0 0.0 2.0\n1.0 1.0 1.0 abc\n", "non-numeric"),
    ("0.0 1.0 0.0 2.0\n1.0 1.0 1.0\n", "columns"),
    ("0.0 1.0 2.0 3.0 4.0\n1.0 1.0 2.0 3.0 4.0\n", "fit neither"),
    ("0.0 1.0 0.0 2.0\n1.0 1.0 1.5 2.0\n", "disagree"),
    ("0.0 1.0 2.0\n2.0 1.0 2.0\n1.0 1.0 2.0\n", "time falls"),
])
def test_read_rejects_bad_files(tmp_path, text, message):
    path = tmp_path / "wave_bad.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        waveform.read_wrdata(path, 2)


def test_read_rejects_missing_file(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        waveform.read_wrdata(tmp_path / "wave_absent.txt", 1)


# Crossings

def test_crossings_interpolate_between_samples():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 0.4, 1.0, 0.0])
    assert waveform.crossings(t, v, 0.7, "rise") == pytest.approx([1.5])
    assert waveform.crossings(t, v, 0.7, "fall") == pytest.approx([2.3])


def test_rise_and_fall_are_not_swapped():
    t, v = square(periods=3)
    rises = waveform.crossings(t, v, 0.9, "rise")
    falls = waveform.crossings(t, v, 0.9, "fall")
    assert rises == pytest.approx(1e-9 + PERIOD * np.arange(3), abs=1e-13)
    assert falls - rises[:falls.size] == pytest.approx(np.full(falls.size, 0.3 * PERIOD), abs=1e-13)


def test_crossings_reject_unknown_edge():
    with pytest.raises(ValueError, match="edge"):
        waveform.crossings([0.0, 1.0], [0.0, 1.0], 0.5, "both")


# Frequency and duty cycle

def test_square_frequency_and_duty():
    t, v = square()
    assert waveform.frequency(t, v, 0.9) == pytest.approx(125e6, rel=1e-4)
    assert waveform.duty_cycle(t, v, level=0.9) == pytest.approx(30.0, abs=0.1)
    assert waveform.duty_cycle(t, v) == pytest.approx(30.0, abs=0.1)


def test_frequency_tells_factor_of_two():
    t, v = square(period=PERIOD / 2, periods=20)
    assert waveform.frequency(t, v, 0.9) == pytest.approx(250e6, rel=1e-4)


def test_frequency_after_start():
    t, slow = square(period=2 * PERIOD, periods=3)
    fast = np.interp(t, *square(periods=6))
    v = np.where(t < 1e-9 + 2 * PERIOD, slow, fast)
    assert waveform.frequency(t, v, 0.9, start=1e-9 + 2 * PERIOD) == pytest.approx(125e6, rel=1e-4)


def test_differential_duty_sign():
    t, vp = square(low=0.6, high=1.2)
    vn = 1.8 - vp
    assert waveform.duty_cycle(t, vp, vn) == pytest.approx(30.0, abs=0.1)
    assert waveform.duty_cycle(t, vn, vp) == pytest.approx(70.0, abs=0.1)


def test_too_few_crossings_raise():
    t = np.linspace(0.0, 1e-8, 101)
    flat = np.full_like(t, 0.5)
    with pytest.raises(ValueError, match="found 0"):
        waveform.frequency(t, flat, 0.9)
    with pytest.raises(ValueError, match="found 0"):
        waveform.duty_cycle(t, flat, level=0.9)
    one = (t > 5e-9).astype(float)
    with pytest.raises(ValueError, match="found 1"):
        waveform.frequency(t, one, 0.5)


# Phase errors

def test_phase_error_sign():
    ref = 1e-9 + PERIOD * np.arange(8)
    assert waveform.phase_errors(ref, ref + 12e-12) == pytest.approx(np.full(8, 12e-12), abs=1e-16)
    assert waveform.phase_errors(ref, ref - 12e-12) == pytest.approx(np.full(8, -12e-12), abs=1e-16)


def test_phase_error_picks_nearest_in_both_orders():
    ref = [10e-9]
    assert waveform.phase_errors(ref, [9.990e-9, 10.005e-9]) == pytest.approx([5e-12], abs=1e-16)
    assert waveform.phase_errors(ref, [9.995e-9, 10.010e-9]) == pytest.approx([-5e-12], abs=1e-16)
    assert waveform.phase_errors(ref, [10.010e-9, 9.995e-9]) == pytest.approx([-5e-12], abs=1e-16)


def test_worst_phase_error_first_or_last():
    ref = 1e-9 + PERIOD * np.arange(5)
    offsets = np.array([-30e-12, 2e-12, -3e-12, 4e-12, 5e-12])
    for shift in (offsets, offsets[::-1]):
        errors = waveform.phase_errors(ref, ref + shift)
        assert errors[np.argmax(np.abs(errors))] == pytest.approx(-30e-12, abs=1e-16)


def test_phase_error_needs_edges():
    with pytest.raises(ValueError, match="found 0 reference"):
        waveform.phase_errors([], [1e-9])
    with pytest.raises(ValueError, match="0 feedback"):
        waveform.phase_errors([1e-9], [])


# Power

def test_average_power_of_known_current():
    t = np.linspace(0.0, 1e-6, 1001)
    current = np.where(t < 0.5e-6, 10e-3, 20e-3)
    assert waveform.average_power(t, current, 1.8) == pytest.approx(27e-3, rel=1e-3)
    assert waveform.average_power(t, current, 1.8, stop=0.4e-6) == pytest.approx(18e-3, rel=1e-3)
    assert waveform.average_power(t, current, 1.8, start=0.25e-6) == pytest.approx(30e-3, rel=1e-3)
    supply = np.full_like(t, 0.9)
    assert waveform.average_power(t, current, supply, start=0.6e-6) == pytest.approx(18e-3, rel=1e-3)


def test_average_power_rejects_empty_window():
    t = np.linspace(0.0, 1e-6, 11)
    with pytest.raises(ValueError, match="window"):
        waveform.average_power(t, np.ones_like(t), 1.8, start=0.5e-6, stop=0.5e-6)
    with pytest.raises(ValueError, match="window"):
        waveform.average_power(t, np.ones_like(t), 1.8, stop=2e-6)
