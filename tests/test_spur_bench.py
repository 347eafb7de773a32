# Tests of the reference spur calculation
import math

import numpy as np
import pytest

from model import spur_bench, vco_bench, waveform

F_REF = 125e6
GAIN = 245e6


def ripple(amplitude, harmonic=1, cycles=10, drift=0.0, phase=0.3, points=800):
    """A control voltage of 0.9 V with a sine ripple and an optional linear drift."""
    t = np.linspace(0, cycles / F_REF, cycles * points + 1)
    v = 0.9 + drift * t + amplitude * np.sin(2 * np.pi * harmonic * F_REF * t + phase)
    return t, v


# Known answers

def test_known_sine_gives_known_level():
    t, v = ripple(2e-3)
    amplitude = spur_bench.ripple_amplitude(t, v, F_REF, cycles=8)
    level = spur_bench.spur_dbc(GAIN, amplitude, F_REF)
    # 245 MHz/V x 2 mV / 250 MHz
    expected = 20 * math.log10(245e6 * 2e-3 / 250e6)
    assert amplitude == pytest.approx(2e-3, rel=1e-3)
    assert level == pytest.approx(expected, abs=0.2)
    assert level == pytest.approx(-54.15, abs=0.2)


def test_factor_of_two_moves_six_db():
    small = spur_bench.ripple_amplitude(*ripple(1e-3), F_REF, cycles=8)
    large = spur_bench.ripple_amplitude(*ripple(2e-3), F_REF, cycles=8)
    assert large == pytest.approx(2 * small, rel=1e-3)
    difference = spur_bench.spur_dbc(GAIN, large, F_REF) - spur_bench.spur_dbc(GAIN, small, F_REF)
    assert difference == pytest.approx(6.02, abs=0.05)


def test_narrow_pulse_ripple_matches_its_fundamental():
    # A 200 ps pulse train of 10 mV has a fundamental of 2 x 10 mV x sin(pi d) / pi, d = 0.025
    t = np.linspace(0, 10 / F_REF, 10 * 8000 + 1)
    v = 0.9 + 10e-3 * ((t * F_REF) % 1.0 < 0.025)
    amplitude = spur_bench.ripple_amplitude(t, v, F_REF, cycles=8)
    assert amplitude == pytest.approx(2 * 10e-3 * math.sin(math.pi * 0.025) / math.pi, rel=0.01)


# What must not count

def test_second_harmonic_is_not_the_reference():
    t, v = ripple(5e-3, harmonic=2)
    assert spur_bench.ripple_amplitude(t, v, F_REF, cycles=8) < 1e-3 * 5e-3


def test_reference_is_picked_out_beside_the_second_harmonic():
    t, first = ripple(1e-3)
    _, second = ripple(4e-3, harmonic=2, phase=1.1)
    v = first + second - 0.9
    assert spur_bench.ripple_amplitude(t, v, F_REF, cycles=8) == pytest.approx(1e-3, rel=1e-3)


def test_drift_is_removed():
    # A residual charge makes vctl ramp by 20 mV/us, which alone would read as ripple
    t, v = ripple(1e-3, drift=2e4)
    assert spur_bench.ripple_amplitude(t, v, F_REF, cycles=8) == pytest.approx(1e-3, rel=1e-2)


def test_window_takes_the_last_cycles():
    t, v = ripple(1e-3, cycles=12)
    v = np.where(t < 4 / F_REF, v + 50e-3 * np.sin(2 * np.pi * F_REF * t), v)
    assert spur_bench.ripple_amplitude(t, v, F_REF, cycles=8) == pytest.approx(1e-3, rel=1e-3)


# Level and sign

def test_level_rises_with_gain_and_ripple():
    base = spur_bench.spur_dbc(245e6, 1e-3, F_REF)
    assert spur_bench.spur_dbc(490e6, 1e-3, F_REF) == pytest.approx(base + 6.02, abs=0.01)
    assert spur_bench.spur_dbc(245e6, 2e-3, F_REF) == pytest.approx(base + 6.02, abs=0.01)
    assert spur_bench.spur_dbc(245e6, 1e-3, 2 * F_REF) == pytest.approx(base - 6.02, abs=0.01)


def test_no_ripple_or_gain_fails():
    with pytest.raises(ValueError):
        spur_bench.spur_dbc(GAIN, 0.0, F_REF)
    with pytest.raises(ValueError):
        spur_bench.spur_dbc(-GAIN, 1e-3, F_REF)


# Skew search

@pytest.mark.parametrize("first, second", [
    ((-30e-12, 6e-15), (30e-12, -6e-15)),
    ((30e-12, -6e-15), (-30e-12, 6e-15)),
])
def test_zero_crossing_in_either_order(first, second):
    assert spur_bench.zero_crossing(first, second) == pytest.approx(0.0, abs=1e-18)


def test_zero_crossing_known_offset():
    # 0.2 fC/ps falling, zero at +12 ps
    runs = [(skew, -0.2e-15 * (skew * 1e12 - 12)) for skew in (-30e-12, 30e-12)]
    assert spur_bench.zero_crossing(*runs) == pytest.approx(12e-12, rel=1e-9)


def test_flat_charge_fails():
    with pytest.raises(ValueError):
        spur_bench.zero_crossing((-30e-12, 1e-15), (30e-12, 1e-15))


# Bad input

def test_missing_waveform_fails(tmp_path):
    with pytest.raises(ValueError):
        waveform.read_wrdata(tmp_path / "vctl.txt", 1)


def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "vctl.txt"
    path.write_text("0 0.9\n1e-9 nan-ish\n")
    with pytest.raises(ValueError):
        waveform.read_wrdata(path, 1)


def test_short_waveform_fails():
    t, v = ripple(1e-3, cycles=4)
    with pytest.raises(ValueError):
        spur_bench.ripple_amplitude(t, v, F_REF, cycles=8)


def test_non_finite_waveform_fails():
    t, v = ripple(1e-3)
    v[100] = np.nan
    with pytest.raises(ValueError):
        spur_bench.ripple_amplitude(t, v, F_REF, cycles=8)


# Lock skew search on charge curves with known zeros

def linear_charge(zero, slope=-0.2e-3):
    """Charge per cycle in C for a skew in s, falling by 0.2 fC/ps through zero."""
    return lambda skew: slope * (skew - zero)


@pytest.mark.parametrize("zero", [-7e-12, 12e-12, -2.4e-9, 1.9e-9])
def test_search_finds_a_linear_zero(zero):
    skew, charge = spur_bench.find_lock_skew(linear_charge(zero))
    assert abs(charge) < spur_bench.CHARGE_TOLERANCE
    assert skew == pytest.approx(zero, abs=1e-12)


def test_search_finds_a_zero_behind_a_flat_stretch():
    # Short pulses deliver nothing until the source node has recharged, as with a collapsed dummy node
    def charge(skew):
        return -400e-15 + 0.2e-3 * max(0.0, -skew - 1.0e-9)
    skew, residual = spur_bench.find_lock_skew(charge)
    assert abs(residual) < spur_bench.CHARGE_TOLERANCE
    assert skew == pytest.approx(-3.0e-9, abs=1e-12)


def test_search_without_a_zero_fails():
    with pytest.raises(spur_bench.NoLockPoint):
        spur_bench.find_lock_skew(lambda skew: -1e-12)
    with pytest.raises(spur_bench.NoLockPoint):
        spur_bench.find_lock_skew(lambda skew: 1e-12)


def test_search_with_the_wrong_sign_fails():
    with pytest.raises(RuntimeError) as caught:
        spur_bench.find_lock_skew(linear_charge(0.0, slope=0.2e-3))
    assert not isinstance(caught.value, spur_bench.NoLockPoint)


# Code search on oscillator tables with known lock points

def oscillator(zero, gain=-350e6, band_step=42e6):
    """Frequency in Hz of code at vctl, for a bank whose lock voltage is 0.9 V at the fractional code zero."""
    return lambda code, vctl: 4e9 - band_step * (code - zero) + gain * (vctl - 0.9)


def counted(frequency):
    runs = []

    def measure(points):
        runs.append(points)
        return {point: frequency(*point) for point in points}
    return measure, runs


def test_excess_at_centre_known_line():
    excess, slope = spur_bench.excess_at_centre((0.75, 1.05), (4.1e9, 4.1e9 - 105e6))
    assert slope == pytest.approx(-350e6)
    assert excess == pytest.approx(47.5e6)


@pytest.mark.parametrize("voltages, frequencies", [
    ((0.75, 0.75), (4.1e9, 4.0e9)),
    ((0.75, 1.05), (4.1e9, math.nan)),
])
def test_excess_at_centre_without_a_line_fails(voltages, frequencies):
    with pytest.raises(ValueError):
        spur_bench.excess_at_centre(voltages, frequencies)


def test_next_code_steps_by_the_band_step_after_one_run():
    assert spur_bench.next_code_index({7: 84e6}, 7, 16) == 9
    assert spur_bench.next_code_index({7: -84e6}, -1, 7) == 5
    # A first run near target still moves to a neighbour
    assert spur_bench.next_code_index({7: 1e6}, 7, 16) == 8


def test_next_code_follows_the_line_through_two_runs():
    # 40 MHz a code, target crossed at code 4.6
    assert spur_bench.next_code_index({7: -96e6, 6: -56e6}, -1, 6) == 5
    assert spur_bench.next_code_index({7: -96e6, 6: -56e6, 5: -16e6}, -1, 5) == 4


def test_next_code_stays_inside_the_bracket():
    assert spur_bench.next_code_index({7: 500e6}, 7, 9) == 8
    with pytest.raises(ValueError):
        spur_bench.next_code_index({7: 1e6}, 7, 8)


@pytest.mark.parametrize("gain", [-350e6, 250e6])
@pytest.mark.parametrize("zero", [0.2, 2.7, 6.4, 7.0, 7.45, 11.1, 14.8])
def test_code_search_picks_what_every_code_would(zero, gain):
    frequency = oscillator(zero, gain)
    full = {(code, vctl): frequency(code, vctl) for code in range(16) for vctl in spur_bench.SEARCH_GRID}
    measure, runs = counted(frequency)
    _, code, guess = spur_bench.search_code(measure)
    assert (code, guess) == vco_bench.lock_code(full, spur_bench.F_TARGET)
    assert code == round(zero)
    assert len(runs) <= 4


def test_code_search_on_an_uneven_bank_picks_what_every_code_would():
    steps = [0, 30e6, 61e6, 95e6, 140e6, 170e6, 215e6, 250e6, 300e6, 331e6, 380e6, 420e6, 455e6, 505e6, 540e6, 590e6]

    def frequency(code, vctl):
        return 4.2e9 - steps[code] - 300e6 * (vctl - 0.9) + 200e6 * (vctl - 0.9) ** 2
    full = {(code, vctl): frequency(code, vctl) for code in range(16) for vctl in spur_bench.SEARCH_GRID}
    measure, _ = counted(frequency)
    assert spur_bench.search_code(measure)[1:] == vco_bench.lock_code(full, spur_bench.F_TARGET)


def test_code_search_with_a_gain_that_changes_sign_fails():
    def frequency(code, vctl):
        gain = -350e6 if code >= 7 else 350e6
        return 4e9 - 42e6 * (code - 3.2) + gain * (vctl - 0.9)
    measure, _ = counted(frequency)
    with pytest.raises(RuntimeError):
        spur_bench.search_code(measure)


def test_code_search_with_no_code_at_target_fails():
    measure, _ = counted(oscillator(-20.0))
    with pytest.raises(ValueError):
        spur_bench.search_code(measure)


# Judged run

def test_ripple_window_lies_inside_the_charge_window():
    deck = spur_bench.lock_deck("header.spice", "cells.spice", 7, 0.85, 7e-12, spur_bench.SEARCH_CYCLES, "w.txt")
    (tran,) = [line.split() for line in deck.splitlines() if line.startswith("tran ")]
    (charge,) = [line for line in deck.splitlines() if line.startswith("meas tran charge")]
    stop = float(tran[2])
    start = float(charge.split("from=")[1].split()[0])
    assert stop == pytest.approx(spur_bench.FIRST_EDGE + (spur_bench.SEARCH_CYCLES - 0.5) / F_REF)
    assert stop - spur_bench.FOURIER_CYCLES / F_REF >= start - 1e-15
    assert "wrdata w.txt v(vwell)" in deck
