# Tank ripple on vctl in the loop bench

import numpy as np
import pytest

from model import loop_bench

PERIOD = 8e-9
F0 = 4e9


def record(amplitudes, cycles=19, step=5e-12, phase=0.3, jitter=False):
    """Times over cycles reference periods and a waveform with the given {harmonic: amplitude} of f0.

    The waveform also carries a slow drift and a step every reference period, as the pump leaves.
    """
    count = int(round(cycles * PERIOD / step))
    time = np.arange(count + 1) * step
    if jitter:
        time[1:-1] += np.random.default_rng(5).uniform(-0.3, 0.3, count - 1) * step
    values = 0.9 + 2e3 * time + 1e-3 * (np.floor(time / PERIOD) % 2)
    for harmonic, amplitude in amplitudes.items():
        values = values + amplitude * np.sin(2 * np.pi * harmonic * F0 * time + phase * harmonic)
    return time, values


def span(cycles=16):
    return 2 * PERIOD, (2 + cycles) * PERIOD


def test_second_harmonic_reads_twice_its_amplitude():
    time, values = record({2: 20e-3})
    assert loop_bench.tank_ripple(time, values, *span()) == pytest.approx(40e-3, rel=0.02)


def test_fourth_harmonic_counts_and_adds_in_phase():
    time, values = record({4: 5e-3})
    assert loop_bench.tank_ripple(time, values, *span()) == pytest.approx(10e-3, rel=0.03)
    time, values = record({2: 20e-3, 4: 5e-3}, phase=0.0)
    both = loop_bench.tank_ripple(time, values, *span())
    assert 40e-3 < both < 50e-3


def test_uneven_steps_read_the_same():
    time, values = record({2: 20e-3}, jitter=True)
    assert loop_bench.tank_ripple(time, values, *span()) == pytest.approx(40e-3, rel=0.03)


def test_drift_pump_steps_and_fundamental_are_left_out():
    time, values = record({1: 50e-3, 3: 50e-3})
    assert loop_bench.tank_ripple(time, values, *span()) < 0.5e-3


def test_half_the_ripple_reads_half():
    time, values = record({2: 10e-3})
    small = loop_bench.tank_ripple(time, values, *span())
    time, values = record({2: 20e-3})
    assert loop_bench.tank_ripple(time, values, *span()) == pytest.approx(2 * small, rel=0.01)


@pytest.mark.parametrize("case", ["nan", "short", "coarse", "backwards", "mismatch"])
def test_garbled_record_fails(case):
    time, values = record({2: 20e-3})
    start, end = span()
    if case == "nan":
        values[100] = np.nan
    elif case == "short":
        end = time[-1] + PERIOD
    elif case == "coarse":
        time, values = time[::5], values[::5]
    elif case == "backwards":
        time[200], time[201] = time[201], time[200]
    else:
        values = values[:-1]
    with pytest.raises(ValueError):
        loop_bench.tank_ripple(time, values, start, end)


def test_judged_span_is_the_last_cycles():
    edges = PERIOD * (3 + np.arange(40))
    start, end = loop_bench.judged_span(edges[::-1], cycles=16)
    assert end == pytest.approx(edges[-1])
    assert end - start == pytest.approx(16 * PERIOD)


def test_judged_span_needs_one_more_edge_than_cycles():
    with pytest.raises(ValueError, match="edges after release"):
        loop_bench.judged_span(PERIOD * np.arange(16), cycles=16)


def test_judged_span_follows_the_first_judged_edge():
    edges = PERIOD * (3 + np.arange(40))
    start, end = loop_bench.judged_span(edges, first=10, cycles=16)
    assert start == pytest.approx(edges[9])
    assert end == pytest.approx(edges[25])
    with pytest.raises(ValueError, match="edges after release"):
        loop_bench.judged_span(edges, first=30, cycles=16)
    with pytest.raises(ValueError, match="edges after release"):
        loop_bench.judged_span(edges, first=0, cycles=16)


def test_loop_deck_records_the_wells(monkeypatch, tmp_path):
    for name in ("header", "cells"):
        (tmp_path / f"{name}.spice").write_text("* empty\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    deck = loop_bench.loop_deck(1.8, 7, 0.85, 0.05, 1e-6, "loop.txt")
    (line,) = [line for line in deck.splitlines() if line.startswith("wrdata")]
    assert line.split()[4] == "v(xpll.vctl)" and line.split()[-1] == f"v({loop_bench.WELL_NODE})"
