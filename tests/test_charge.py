"""Charge per cycle measurements"""

import math
from pathlib import Path

import numpy as np
import pytest

from model import charge

VDD = 1.8
PERIOD = charge.PERIOD


def edge_train(time, edges, rise=50e-12):
    """Rising ramps of rise through half the supply at each edge, falling half a period later."""
    value = np.zeros_like(time)
    for edge in edges:
        up = np.clip((time - edge) / rise + 0.5, 0, 1)
        down = np.clip((time - edge - PERIOD / 2) / rise + 0.5, 0, 1)
        value += VDD * (up - down)
    return value


def record(skews, pulse_charge, warm=charge.WARM_CYCLES, first=charge.FIRST_EDGE):
    """ref, fb and the ammeter current for cycles whose pump takes pulse_charge(s) out of vctl."""
    delays = [skews[0]] * warm + list(skews)
    refs = first + PERIOD * np.arange(len(delays))
    fbs = refs + np.array(delays)
    time = np.arange(0, refs[-1] + PERIOD / 2 + 1e-9, 1e-12)
    current = np.zeros_like(time)
    width = 200e-12
    for ref, delay in zip(refs, delays):
        inside = (time >= ref + 100e-12) & (time < ref + 100e-12 + width)
        current[inside] = -pulse_charge(delay) / width
    return time, edge_train(time, refs), edge_train(time, fbs), current


def test_cycle_charges_reads_skew_and_charge():
    skews = [-50e-12, -10e-12, 20e-12, 300e-12]
    time, ref, fb, current = record(skews, lambda s: 150e-6 * s)
    measured, charges = charge.cycle_charges(time, ref, fb, current, VDD, len(skews))
    assert measured == pytest.approx(skews, abs=0.05e-12)
    assert charges == pytest.approx([150e-6 * s for s in skews], rel=1e-3)


def test_cycle_charges_sign_follows_a_late_fb():
    time, ref, fb, current = record([100e-12], lambda s: 150e-6 * s)
    skews, charges = charge.cycle_charges(time, ref, fb, current, VDD, 1)
    assert skews[0] > 0 and charges[0] > 0


def test_cycle_charges_fails_without_fb():
    time, ref, fb, current = record([10e-12], lambda s: 0.0)
    with pytest.raises(ValueError):
        charge.cycle_charges(time, ref, np.zeros_like(fb), current, VDD, 1)


def test_cycle_charges_fails_on_a_short_record():
    time, ref, fb, current = record([10e-12, 20e-12], lambda s: 0.0)
    keep = time < time[-1] - PERIOD
    with pytest.raises(ValueError):
        charge.cycle_charges(time[keep], ref[keep], fb[keep], current[keep], VDD, 2)


def test_zero_skew_and_slope_of_an_offset_line():
    skews = np.arange(-30, 31, 2) * 1e-12
    charges = 200e-6 * (skews - 7e-12)
    assert charge.zero_skew(skews, charges) == pytest.approx(7e-12, abs=1e-15)
    assert charge.slope(skews, charges, 7e-12) == pytest.approx(200e-6, rel=1e-9)


def test_zero_skew_needs_one_sign_change():
    skews = np.arange(-10, 11, 2) * 1e-12
    with pytest.raises(ValueError):
        charge.zero_skew(skews, 1e-15 + 0 * skews)
    with pytest.raises(ValueError):
        charge.zero_skew(skews, np.sin(skews * 1e12))


def test_linearity_of_an_ideal_pump_with_an_offset():
    skews = np.array(charge.row_skews()) + 5e-12
    s0, ratios, slope_ratio = charge.linearity(skews, 150e-6 * (skews - 5e-12), 150e-6)
    assert s0 == pytest.approx(5e-12, abs=1e-15)
    assert ratios == pytest.approx([1.0] * len(charge.ROW_OFFSETS), rel=1e-9)
    assert slope_ratio == pytest.approx(1.0, rel=1e-9)


def test_linearity_sees_a_steeper_slope_near_lock():
    # Twice the DC current within 20 ps of lock, as a runt late output gives
    skews = np.array(charge.row_skews())
    charges = 150e-6 * skews + 150e-6 * np.clip(skews, -20e-12, 20e-12)
    _, ratios, slope_ratio = charge.linearity(skews, charges, 150e-6)
    assert slope_ratio == pytest.approx(2.0, rel=1e-6)
    assert ratios[2] == pytest.approx(1.4, rel=1e-6)
    assert ratios[0] == pytest.approx(1.05, rel=1e-6)


def test_linearity_of_each_side_apart():
    skews = np.array(charge.row_skews())
    charges = np.where(skews > 0, 1.2, 0.8) * 150e-6 * skews
    _, ratios, _ = charge.linearity(skews, charges, 150e-6)
    assert ratios[:3] == pytest.approx([0.8] * 3, rel=1e-6)
    assert ratios[3:] == pytest.approx([1.2] * 3, rel=1e-6)


def test_linearity_fails_outside_the_run_or_at_no_current():
    skews = np.arange(-30, 31, 2) * 1e-12
    with pytest.raises(ValueError):
        charge.linearity(skews, 150e-6 * skews, 150e-6)
    with pytest.raises(ValueError):
        charge.linearity(np.array(charge.row_skews()), 150e-6 * np.array(charge.row_skews()), 0.0)


def test_integrate_interpolates_the_ends():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 1.0, 1.0, 0.0])
    assert charge.integrate(time, values, 0.5, 2.5) == pytest.approx(0.375 + 1.0 + 0.375)
    with pytest.raises(ValueError):
        charge.integrate(time, values, 2.0, 2.0)


def test_source_edges_put_warm_cycles_first():
    refs, fbs = charge.source_edges([10e-12, -20e-12], warm=2)
    assert list(fbs - refs) == pytest.approx([10e-12, 10e-12, 10e-12, -20e-12])
    refs, fbs = charge.source_edges([-20e-12, 10e-12], warm=1)
    assert list(fbs - refs) == pytest.approx([-20e-12, -20e-12, 10e-12])
    with pytest.raises(ValueError):
        charge.source_edges([])
    with pytest.raises(ValueError):
        charge.source_edges([3e-9])


def test_trim_bits_of_signed_codes():
    assert charge.trim_bits(-5) == [1, 1, 0, 1]
    assert charge.trim_bits(3) == [1, 1, 0, 0]
    with pytest.raises(ValueError):
        charge.trim_bits(8)


def test_deck_and_cycles_follow_a_shorter_period(tmp_path):
    # A 4 ns deck places its edges 4 ns apart and stops half a period after the last
    spice = Path(__file__).resolve().parents[1] / "spice"
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join((spice / f"{cell}.spice").read_text() for cell in ("yc_pfd", "yc_cp", "yc_bias")))
    deck = charge.charge_deck("/h.spice", netlist, 1.8, -5, 0.9, [0.0, 10e-12], "q.txt", period=4e-9)
    references, feedbacks = charge.source_edges([0.0, 10e-12], period=4e-9)
    assert np.diff(references) == pytest.approx([4e-9] * (len(references) - 1))
    assert feedbacks[-1] - references[-1] == pytest.approx(10e-12)
    stop = float(deck.split(".tran ")[1].split()[1])
    assert stop == pytest.approx(references[-1] + 2e-9 + charge.EDGE)


def test_deck_drives_the_loop_filter_and_the_node_load(tmp_path):
    # The pump's output goes through the ammeter onto the filter and the node's load, C1 starting at vctl
    spice = Path(__file__).resolve().parents[1] / "spice"
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join((spice / f"{cell}.spice").read_text() for cell in ("yc_pfd", "yc_cp", "yc_bias", "yc_lpf")))
    deck = charge.charge_deck("/h.spice", netlist, 1.8, -5, 0.7, [0.0], "q.txt", node="loop")
    assert "xlpf hold vc1 well 0 yc_lpf" in deck
    assert f"cnode well 0 {charge.NODE_LOAD}" in deck
    assert "vam out hold 0" in deck and " 1n\n" not in deck
    assert ".ic v(hold)=0.7 v(out)=0.7 v(vc1)=0.7 v(well)=0.7" in deck


def test_deck_fails_without_the_filter(tmp_path):
    spice = Path(__file__).resolve().parents[1] / "spice"
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join((spice / f"{cell}.spice").read_text() for cell in ("yc_pfd", "yc_cp", "yc_bias")))
    with pytest.raises(ValueError, match="yc_lpf"):
        charge.charge_deck("/h.spice", netlist, 1.8, -5, 0.9, [0.0], "q.txt", node="loop")


def test_held_deck_keeps_vctl_on_1_nf_and_an_unknown_node_fails(tmp_path):
    spice = Path(__file__).resolve().parents[1] / "spice"
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join((spice / f"{cell}.spice").read_text() for cell in ("yc_pfd", "yc_cp", "yc_bias")))
    deck = charge.charge_deck("/h.spice", netlist, 1.8, -5, 0.9, [0.0], "q.txt")
    assert "chold hold 0 1n" in deck and "yc_lpf" not in deck
    with pytest.raises(ValueError, match="held or loop"):
        charge.charge_deck("/h.spice", netlist, 1.8, -5, 0.9, [0.0], "q.txt", node="stiff")
    with pytest.raises(ValueError, match="held or loop"):
        charge.run_charge("/h.spice", netlist, tmp_path, "c", 1.8, -5, 0.9, [0.0], node="stiff")


def test_sweeps_run_outward_from_the_fine_grid():
    up, down = charge.sweeps([100e-12, -12e-12, -400e-12, 0.0, -24e-12])
    assert up == [-12e-12, 0.0, 100e-12] and down == [-24e-12, -400e-12]
    assert charge.sweeps([0.0, 2e-12]) == [[0.0, 2e-12], []]


def test_secant_zero_of_two_points():
    assert charge.secant_zero([-10e-12, 20e-12], [-150e-6 * 13e-12, 150e-6 * 17e-12]) == pytest.approx(3e-12, abs=1e-16)
    with pytest.raises(ValueError, match="does not rise"):
        charge.secant_zero([-10e-12, 20e-12], [1e-15, -1e-15])
    with pytest.raises(ValueError, match="two finite"):
        charge.secant_zero([-10e-12, 20e-12], [1e-15, math.nan])
    with pytest.raises(ValueError, match="two finite"):
        charge.secant_zero([0.0], [1e-15])


def test_covers_needs_the_slope_span_on_both_sides():
    skews = np.array(charge.FINE_SKEWS) + 3e-12
    assert charge.covers(skews, 3e-12) and charge.covers(skews, 4.5e-12)
    assert not charge.covers(skews, 6e-12) and not charge.covers(skews, -0.5e-12)
    assert not charge.covers(np.delete(skews, 4), 3e-12)
    assert not charge.covers(skews + 1e-9, 3e-12)


class Runs(list):
    """Source skews of each run, with the maximum time steps of the runs in steps."""


def fake_runs(monkeypatch, offset, pulse_charge):
    """Decks whose fb path adds offset to the source skew and whose pump takes pulse_charge(s); returns the runs' sources."""
    runs = Runs()

    def deck(header, netlist, vdd, trim, vctl, sources, record_name, temperature=None, max_step=charge.MAX_STEP,
             warm=None, period=PERIOD, node="held", reltol=charge.RELTOL):
        return list(sources), charge.WARM_CYCLES if warm is None else warm, max_step, reltol

    def run(made, folder, name):
        sources, warm, max_step, reltol = made
        runs.append(sources)
        runs.reltols.append(reltol)
        steps.append(max_step)
        time, ref, fb, current = record([source + offset for source in sources], pulse_charge, warm=warm)
        runs_records[0] = (time, (ref, fb, current, 0 * time, 0 * time))

    runs_records = [None]
    steps = runs.steps = []
    runs.reltols = []
    monkeypatch.setattr(charge, "charge_deck", deck)
    monkeypatch.setattr(charge.spicerun, "run", run)
    monkeypatch.setattr(charge.waveform, "read_wrdata", lambda path, count: runs_records[0])
    return runs


def test_run_charge_places_the_skews_about_s0(monkeypatch, tmp_path):
    print("charge: run_charge on a pump with s0 at +3 ps behind a 100 ps fb path")
    runs = fake_runs(monkeypatch, 100e-12, lambda s: 150e-6 * (s - 3e-12))
    skews, charges = charge.run_charge("/h.spice", "/n.spice", tmp_path, "c", 1.8, -5, 0.9, charge.row_skews())
    assert len(runs) == 3 and runs[0] == list(charge.LOCATE_SOURCES) and runs.steps == [charge.MAX_STEP] * 3
    assert runs.reltols == [charge.RELTOL] * 3
    assert runs[2] == pytest.approx([skew + 3e-12 - 100e-12 for skew in (-50e-12, -150e-12, -410e-12)], abs=0.05e-12)
    assert skews == pytest.approx(np.array(charge.row_skews()) + 3e-12, abs=0.05e-12)
    assert charges == pytest.approx(150e-6 * (skews - 3e-12), rel=0.01, abs=1e-18)


def test_run_charge_runs_the_table_in_its_order_on_the_loop_node(monkeypatch, tmp_path):
    print("charge: run_charge on the loop's node with a 90 ps fb path")
    runs = fake_runs(monkeypatch, 90e-12, lambda s: 150e-6 * (s + 2e-12))
    skews, charges = charge.run_charge("/h.spice", "/n.spice", tmp_path, "c", 1.8, -5, 0.9, charge.PULSE_SKEWS,
                                       node="loop")
    assert len(runs) == 2 and runs[0] == [0.0] and runs.steps == [charge.TABLE_MAX_STEP] * 2
    assert runs.reltols == [charge.TABLE_RELTOL] * 2
    order, _ = charge.repeated(charge.PULSE_SKEWS, 2)
    assert runs[1] == pytest.approx([skew - 90e-12 for skew in order], abs=0.05e-12)
    assert skews == pytest.approx(charge.PULSE_SKEWS, abs=0.05e-12)
    assert charges == pytest.approx(150e-6 * (skews + 2e-12), rel=0.01, abs=1e-18)


def test_repeated_runs_the_fine_skews_twice_and_judges_the_second():
    assert charge.REPEAT == {"held": 1, "loop": 2}
    order, judged = charge.repeated([-40e-12, 0.0, 30e-12, -30.5e-12, 100e-12], repeat=2, span=30e-12)
    assert order == [-40e-12, 0.0, 0.0, 30e-12, 30e-12, -30.5e-12, 100e-12]
    assert judged == [0, 2, 4, 5, 6]
    order, judged = charge.repeated([5e-12, -5e-12], repeat=3, span=30e-12)
    assert order == [5e-12] * 3 + [-5e-12] * 3 and judged == [2, 5]


def test_run_charge_runs_again_about_a_far_s0(monkeypatch, tmp_path):
    print("charge: run_charge with s0 measured 5 ps off its estimate")
    runs = fake_runs(monkeypatch, 100e-12, lambda s: 150e-6 * (s - 3e-12))
    monkeypatch.setattr(charge, "locate", lambda *arguments: (100e-12, 8e-12))
    skews, _ = charge.run_charge("/h.spice", "/n.spice", tmp_path, "c", 1.8, -5, 0.9, charge.row_skews())
    assert len(runs) == 4
    assert runs[2][0] - runs[0][0] == pytest.approx(-5e-12, abs=0.05e-12)
    assert skews == pytest.approx(np.array(charge.row_skews()) + 3e-12, abs=0.05e-12)


def test_run_charge_fails_when_s0_stays_out_of_reach(monkeypatch, tmp_path):
    # An s0 that moves 30 ps from each run to the next is never held, and the run fails
    fake_runs(monkeypatch, 100e-12, lambda s: 150e-6 * (s - 3e-12))
    monkeypatch.setattr(charge, "locate", lambda *arguments: (100e-12, 30e-12))
    zeros = iter([60e-12, 90e-12])
    monkeypatch.setattr(charge, "zero_skew", lambda skews, charges: next(zeros))
    with pytest.raises(RuntimeError, match="do not hold 10 ps"):
        charge.run_charge("/h.spice", "/n.spice", tmp_path, "c", 1.8, -5, 0.9, charge.row_skews())


def test_deck_takes_the_reltol_asked_for(tmp_path):
    print("charge: the deck's reltol follows its argument")
    spice = Path(__file__).resolve().parents[1] / "spice"
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join((spice / f"{cell}.spice").read_text() for cell in ("yc_pfd", "yc_cp", "yc_bias", "yc_lpf")))
    assert ".options reltol=3e-06" in charge.charge_deck("/h.spice", netlist, 1.8, -5, 0.9, [0.0], "q.txt")
    assert ".options reltol=1e-05" in charge.charge_deck("/h.spice", netlist, 1.8, -5, 0.9, [0.0], "q.txt",
                                                         node="loop", reltol=charge.TABLE_RELTOL)


def test_window_ratio_is_the_end_slope_over_the_middle():
    skews = np.arange(-12, 13, 2) * 1e-12
    steep = 150e-6 * (skews - 3e-12)
    assert charge.window_ratio(skews, steep, 120e-6) == pytest.approx(1.25)
    assert charge.window_ratio(skews, 120e-6 * (skews + 2e-12), 150e-6) == pytest.approx(0.8)


@pytest.mark.parametrize("middle", [0.0, -120e-6, float("nan")])
def test_window_ratio_needs_a_positive_middle(middle):
    skews = np.arange(-12, 13, 2) * 1e-12
    with pytest.raises(ValueError):
        charge.window_ratio(skews, 150e-6 * skews + 1e-18, middle)


def test_window_ratio_without_a_zero_fails():
    skews = np.arange(-12, 13, 2) * 1e-12
    with pytest.raises(ValueError):
        charge.window_ratio(skews, 150e-6 * (skews + 40e-12), 150e-6)


@pytest.mark.parametrize("zero", [45e-12, -30e-12])
def test_run_slope_places_its_skews_about_a_far_s0(monkeypatch, tmp_path, zero):
    print(f"charge: run_slope on the loop's node with s0 at {zero * 1e12:+.0f} ps behind a 90 ps fb path")
    runs = fake_runs(monkeypatch, 90e-12, lambda s: 130e-6 * (s - zero))
    skews, charges = charge.run_slope("/h.spice", "/n.spice", tmp_path, "s", 1.8, -5, 0.45)
    assert len(runs) == 2 and runs[0] == list(charge.LOCATE_SOURCES)
    assert runs.reltols[1] == charge.TABLE_RELTOL and len(runs[1]) == 2 * len(charge.SLOPE_SKEWS)
    assert skews == pytest.approx(np.array(charge.SLOPE_SKEWS) + zero, abs=1e-12)
    assert charge.slope(skews, charges, zero) == pytest.approx(130e-6, rel=0.01)


def test_run_slope_fails_when_its_skews_miss_s0(monkeypatch, tmp_path):
    fake_runs(monkeypatch, 90e-12, lambda s: 130e-6 * (s - 8e-12))
    monkeypatch.setattr(charge, "locate", lambda *arguments: (90e-12, 0.0))
    with pytest.raises(RuntimeError, match="do not hold 10 ps"):
        charge.run_slope("/h.spice", "/n.spice", tmp_path, "s", 1.8, -5, 0.45)
