# Tests of the oscillator bench measurements
import pytest

from model import r8_bench, spicerun, vco_bench

WINDOW = (0.4, 1.4)


def linear_table(steps, gain=250e6, top=4.3e9, voltages=(0.4, 0.9, 1.4)):
    """Bands that fall by steps[c] from code c to c + 1 and by gain per volt within a band."""
    table = {}
    offset = 0.0
    for code in range(len(steps) + 1):
        for vctl in voltages:
            table[(code, vctl)] = top - offset - gain * (vctl - 0.4)
        if code < len(steps):
            offset += steps[code]
    return table


# Coverage and overlap

def test_band_figures_known_answer():
    table = linear_table([40e6, 40e6, 40e6])
    figures = vco_bench.band_figures(table, codes=(0, 1, 2, 3), window=WINDOW)
    assert figures["f_highest"] == pytest.approx(4.3e9)
    assert figures["f_lowest"] == pytest.approx(4.3e9 - 120e6 - 250e6)
    # 250 MHz of tuning against 40 MHz steps leaves 210 MHz, 5.25 steps
    assert figures["overlap_steps"] == pytest.approx(5.25)
    assert figures["step_min"] == pytest.approx(40e6)


@pytest.mark.parametrize("steps, least", [
    ([30e6, 60e6, 45e6], (250e6 - 60e6) / 60e6),
    ([60e6, 45e6, 30e6], (250e6 - 60e6) / 60e6),
])
def test_overlap_takes_the_least_in_either_order(steps, least):
    figures = vco_bench.band_figures(linear_table(steps), codes=(0, 1, 2, 3), window=WINDOW)
    assert figures["overlap_steps"] == pytest.approx(least)
    assert figures["step_min"] == pytest.approx(30e6)
    assert figures["step_max"] == pytest.approx(60e6)


def test_band_gap_gives_negative_overlap():
    table = linear_table([300e6], gain=100e6)
    figures = vco_bench.band_figures(table, codes=(0, 1), window=WINDOW)
    assert figures["overlap_steps"] == pytest.approx((100e6 - 300e6) / 300e6)


def test_missing_window_edge_fails():
    table = linear_table([40e6])
    del table[(1, 1.4)]
    with pytest.raises(ValueError, match="code 1"):
        vco_bench.band_figures(table, codes=(0, 1), window=WINDOW)


def test_swapped_band_order_fails():
    table = linear_table([-40e6])
    with pytest.raises(ValueError, match="not slower"):
        vco_bench.band_figures(table, codes=(0, 1), window=WINDOW)


# Gain

def test_gain_figures_over_the_span_only():
    voltages = (0.4, 0.5, 0.9, 1.4, 1.6)
    table = {}
    frequency = 4.2e9
    slopes = {0.4: 100e6, 0.5: 300e6, 0.9: 200e6, 1.4: 900e6}
    for vctl in voltages:
        table[(0, vctl)] = frequency
        if vctl in slopes:
            following = voltages[voltages.index(vctl) + 1]
            frequency -= slopes[vctl] * (following - vctl)
    low, high = vco_bench.gain_figures(table, codes=(0,))
    # The segment centred at 1.5 V lies outside 0.45 to 1.35 V
    assert low == pytest.approx(100e6)
    assert high == pytest.approx(300e6)


@pytest.mark.parametrize("first, second", [(180e6, 320e6), (320e6, 180e6)])
def test_gain_extremes_across_codes_in_either_order(first, second):
    table = {}
    for code, gain in ((0, first), (1, second)):
        for vctl in (0.4, 0.9, 1.4):
            table[(code, vctl)] = 4.2e9 - code * 40e6 - gain * (vctl - 0.4)
    low, high = vco_bench.gain_figures(table, codes=(0, 1))
    assert (low, high) == (pytest.approx(180e6), pytest.approx(320e6))


def test_gain_with_no_segment_in_span_fails():
    table = {(0, 0.1): 4.1e9, (0, 0.2): 4.0e9}
    with pytest.raises(ValueError):
        vco_bench.gain_figures(table, codes=(0,))


# Lock voltage and local gain

def test_crossing_on_a_falling_curve():
    vctl = [0.4, 0.9, 1.4]
    frequency = [4.1e9, 4.0e9 - 25e6, 3.8e9]
    # 4.0 GHz lies a fifth of the way from 0.4 V to 0.9 V
    assert vco_bench.crossing_voltage(vctl, frequency, 4.0e9) == pytest.approx(0.4 + 0.8 * 0.5)


def test_crossing_outside_the_curve_fails():
    with pytest.raises(ValueError, match="outside"):
        vco_bench.crossing_voltage([0.4, 1.4], [4.3e9, 4.1e9], 4.0e9)


def test_gain_at_picks_its_segment_and_sign():
    vctl = [0.4, 0.9, 1.4]
    frequency = [4.2e9, 4.1e9, 3.8e9]
    assert vco_bench.gain_at(vctl, frequency, 0.6) == pytest.approx(-200e6)
    assert vco_bench.gain_at(vctl, frequency, 1.2) == pytest.approx(-600e6)


def test_lock_code_nearest_the_centre():
    table = {}
    for code, top in ((3, 4.20e9), (4, 4.16e9), (5, 4.11e9)):
        for vctl in (0.4, 1.4):
            table[(code, vctl)] = top - 250e6 * (vctl - 0.4)
    code, vctl = vco_bench.lock_code(table, 4.0e9, centre=0.9)
    assert code == 5 and vctl == pytest.approx(0.84)


def test_lock_code_with_no_crossing_fails():
    table = {(0, 0.4): 4.5e9, (0, 1.4): 4.3e9}
    with pytest.raises(ValueError, match="no code"):
        vco_bench.lock_code(table, 4.0e9)


# Settling of the varactor gates

def test_settled_curve_moves_each_run_by_its_gate_offset():
    rows = [(0.9, 0.02, 4.00e9), (1.1, -0.03, 3.95e9)]
    vctl, frequency = vco_bench.settled_curve(rows)
    # A gate 20 mV high runs as the settled oscillator does 20 mV lower on vctl
    assert list(vctl) == pytest.approx([0.88, 1.13])
    assert list(frequency) == [4.00e9, 3.95e9]


def test_interpolate_between_and_beyond():
    vctl, frequency = [0.43, 0.93], [4.10e9, 4.00e9]
    assert vco_bench.interpolate(vctl, frequency, 0.68) == pytest.approx(4.05e9)
    assert vco_bench.interpolate(vctl, frequency, 0.40) == pytest.approx(4.106e9)


def test_settled_curve_needs_two_runs():
    with pytest.raises(ValueError):
        vco_bench.settled_curve([(0.9, 0.0, 4.0e9)])


def test_neighbours_added_for_a_lone_point():
    extra = vco_bench._with_neighbours([(8, 0.9), (3, 0.4), (3, 1.4)])
    assert extra == [(8, pytest.approx(0.85)), (8, pytest.approx(0.95))]


# Log parsing

def test_parse_points_reads_each_index(tmp_path):
    log = tmp_path / "sweep.log"
    log.write_text("f_0 = 4.1e9\namp_0 = 0.4\ncm_0 = 0.8\ngate_0 = 0.01\ngrow_0 = 1.02\n"
                   "f_1 = 3.9e9\namp_1 = 0.3\ncm_1 = 0.82\ngate_1 = -0.02\ngrow_1 = 1.0\n")
    rows = vco_bench.parse_points(spicerun.measures(log), [(0, 0.4), (15, 1.4)])
    assert rows[0] == (0.4, 0.01, 4.1e9, 0.4, 0.8)
    assert rows[1] == (1.4, -0.02, 3.9e9, 0.3, 0.82)


def test_parse_points_missing_figure_fails(tmp_path):
    log = tmp_path / "sweep.log"
    log.write_text("f_0 = 4.1e9\namp_0 = 0.4\ncm_0 = 0.8\ngrow_0 = 1.0\n")
    with pytest.raises(RuntimeError, match="gate_0"):
        vco_bench.parse_points(spicerun.measures(log), [(0, 0.4)])


def test_parse_points_garbled_log_fails(tmp_path):
    log = tmp_path / "sweep.log"
    log.write_text("f_0 = nonsense\n%%%%\n")
    with pytest.raises(RuntimeError):
        vco_bench.parse_points(spicerun.measures(log), [(0, 0.4)])


def test_parse_points_rejects_a_dead_oscillator():
    figures = {"f_0": 1.0e6, "amp_0": 0.0, "cm_0": 0.6, "gate_0": 0.0, "grow_0": 1.0}
    with pytest.raises(RuntimeError, match="no oscillation"):
        vco_bench.parse_points(figures, [(0, 0.4)])


def test_parse_points_rejects_a_ring_down():
    # A tank that loses 10% of its swing in 1.5 ns still reads a clean frequency
    figures = {"f_0": 3.7e9, "amp_0": 0.1, "cm_0": 0.9, "gate_0": 0.0, "grow_0": 0.9}
    with pytest.raises(RuntimeError, match="does not sustain"):
        vco_bench.parse_points(figures, [(15, 1.4)])


def test_unwarped_known_answer():
    # tan(x)/x at x = pi * 4 GHz * 5 ps = 0.0628 is 1.001318
    assert vco_bench.unwarped(4.0e9, 5e-12) == pytest.approx(4.005272e9, rel=2e-7)
    half = vco_bench.unwarped(4.0e9, 2.5e-12) - 4.0e9
    assert half == pytest.approx((vco_bench.unwarped(4.0e9, 5e-12) - 4.0e9) / 4, rel=0.01)


@pytest.mark.parametrize("frequency, step", [(4.0e9, 50e-12), (0.0, 5e-12), (-4.0e9, 5e-12)])
def test_unwarped_rejects_a_coarse_step_or_no_frequency(frequency, step):
    with pytest.raises(ValueError):
        vco_bench.unwarped(frequency, step)


def test_parse_points_unwarps_only_with_a_step():
    figures = {"f_0": 4.0e9, "amp_0": 0.5, "cm_0": 0.9, "gate_0": -0.03, "grow_0": 1.01}
    assert vco_bench.parse_points(figures, [(8, 0.9)])[0][2] == 4.0e9
    row = vco_bench.parse_points(figures, [(8, 0.9)], 5e-12)[0]
    assert row == (0.9, -0.03, pytest.approx(4.005272e9, rel=2e-7), 0.5, 0.9)


def test_parse_points_accepts_a_growing_swing():
    figures = {"f_0": 3.7e9, "amp_0": 0.1, "cm_0": 0.9, "gate_0": 0.0, "grow_0": 1.3}
    assert vco_bench.parse_points(figures, [(15, 1.4)])[0][2] == 3.7e9


def test_deck_measures_the_swing_at_both_ends():
    deck = vco_bench.sweep_deck("/h.spice", "/n.spice", [(15, 1.4)], 1.25e-12)
    assert "let grow_0 = swing_late/swing_early" in deck


# Deck

def test_deck_sets_temperature_after_the_header_and_the_step():
    deck = vco_bench.sweep_deck("/h.spice", "/n.spice", [(5, 0.7)], 1.25e-12, temperature=125.0)
    lines = deck.splitlines()
    assert lines.index('.include "/h.spice"') < lines.index(".temp 125") < lines.index('.include "/n.spice"')
    assert "tran 1.25e-12 4.3e-09 0 1.25e-12" in deck
    assert "alterparam bit0=1" in deck and "alterparam bit2=1" in deck and "alterparam bit1=0" in deck


def test_short_sweeps_stay_in_one_session():
    print("splitting 98, 25, 12 and 6 points")
    sizes = {count: [len(part) for part in vco_bench.split_points(list(range(count)), 4)]
             for count in (98, 25, 12, 6)}
    assert sizes == {98: [25, 25, 25, 23], 25: [13, 12], 12: [12], 6: [6]}
    assert sum(vco_bench.split_points(list(range(98)), 4), []) == list(range(98))


def test_deck_without_temperature_keeps_the_header():
    deck = vco_bench.sweep_deck("/h.spice", "/n.spice", [(0, 0.4)], 1e-12)
    assert ".temp" not in deck


# Time-step convergence

def test_convergence_known_answer():
    frequencies = {"5ps": 3.990e9, "1ps": 3.9981e9, "0p5ps": 3.9983e9}
    assert r8_bench.convergence(frequencies) == pytest.approx(0.2e6)


def test_convergence_missing_run_fails():
    with pytest.raises(ValueError, match="0p5ps"):
        r8_bench.convergence({"1ps": 4.0e9})


# Sign of K over the window

def test_signed_gain_extreme_finds_a_fold():
    table = {(0, 0.4): 4.100e9, (0, 0.5): 4.103e9, (0, 1.4): 3.9e9,
             (1, 0.4): 4.060e9, (1, 0.5): 4.055e9, (1, 1.4): 3.8e9}
    gain, code = vco_bench.signed_gain_extreme(table, codes=(0, 1))
    # Code 0 rises by 3 MHz over 0.1 V
    assert code == 0 and gain == pytest.approx(30e6)


@pytest.mark.parametrize("first, second", [(-120e6, -40e6), (-40e6, -120e6)])
def test_signed_gain_extreme_in_either_order(first, second):
    table = {}
    for code, gain in ((0, first), (1, second)):
        for vctl in (0.4, 0.9, 1.4):
            table[(code, vctl)] = 4.2e9 - code * 40e6 + gain * (vctl - 0.4)
    gain, code = vco_bench.signed_gain_extreme(table, codes=(0, 1))
    assert gain == pytest.approx(-40e6)
    assert code == (0 if first > second else 1)


def test_signed_gain_extreme_ignores_points_outside_the_window():
    table = {(0, 0.3): 4.0e9, (0, 0.4): 4.1e9, (0, 1.4): 3.9e9}
    gain, _ = vco_bench.signed_gain_extreme(table, codes=(0,))
    assert gain == pytest.approx(-200e6)


def test_signed_gain_extreme_with_one_point_fails():
    with pytest.raises(ValueError, match="2 points"):
        vco_bench.signed_gain_extreme({(0, 0.9): 4.0e9}, codes=(0,))


# Gain about Vp, band ends and tracking

def test_local_gain_sign_and_size():
    table = {(7, 0.675): 4.010e9, (7, 0.725): 4.000e9}
    assert vco_bench.local_gain(table, 7, 0.7) == pytest.approx(-200e6)


def test_local_gain_missing_point_fails():
    with pytest.raises(ValueError, match="code 7"):
        vco_bench.local_gain({(7, 0.675): 4.0e9}, 7, 0.7)


def test_searched_code_keeps_the_highest_fast_code():
    frequencies = {code: 4.3e9 - 40e6 * code for code in range(16)}
    # Codes 0 to 7 run at or above 4.02 GHz, code 8 at 3.98 GHz
    assert vco_bench.searched_code(frequencies, 4.0e9) == 7
    assert vco_bench.searched_code(frequencies, 4.5e9) == 0
    assert vco_bench.searched_code(frequencies, 3.0e9) == 15


def test_searched_code_missing_code_fails():
    with pytest.raises(ValueError, match="code 8"):
        vco_bench.searched_code({0: 4.3e9}, 4.0e9)


def test_band_end_figures_known_answer():
    f_code0, margin = vco_bench.band_end_figures(4.08e9, 3.91e9, 35e6)
    assert f_code0 == 4.08e9
    assert margin == pytest.approx(25e6)


def test_band_end_figures_reject_a_bad_step():
    with pytest.raises(ValueError):
        vco_bench.band_end_figures(4.08e9, 3.91e9, -35e6)


def test_tracking_residual_in_both_directions():
    # The lock voltage falls 0.345 V from cold to hot, Vp falls 0.30 V
    assert vco_bench.tracking_residual(1.00, 0.655, 0.97, 0.67) == pytest.approx(0.045)
    assert vco_bench.tracking_residual(1.00, 0.655, 0.97, 0.58) == pytest.approx(0.045)


def test_preset_deck_reads_both_levels():
    deck = vco_bench.preset_deck("/h.spice", "/n.spice", temperature=-40.0)
    assert ".temp -40" in deck
    assert "level_low level_high yc_preset" in deck
    assert "print vp_v level_low_v level_high_v" in deck


def test_sweep_unwarps_only_when_asked(monkeypatch, tmp_path):
    print("running a faked 5 ps sweep with and without the warp removed")
    figures = {"f_0": 4.0e9, "amp_0": 0.5, "cm_0": 0.7, "gate_0": -0.06, "grow_0": 1.01,
               "f_1": 3.9e9, "amp_1": 0.5, "cm_1": 0.7, "gate_1": -0.06, "grow_1": 1.01}
    decks = []
    monkeypatch.setattr(spicerun, "header_and_netlist", lambda: ("/h.spice", "/n.spice"))
    monkeypatch.setattr(spicerun, "run", lambda deck, folder, name: decks.append(deck) or tmp_path / "x.log")
    monkeypatch.setattr(spicerun, "measures", lambda log: figures)
    points = [(8, 0.9), (8, 1.0)]
    raw = vco_bench._simulate(tmp_path, points, 5e-12, None, "sweep")
    fixed = vco_bench._simulate(tmp_path, points, 5e-12, None, "sweep", unwarp=True)
    assert [row[2] for row in raw] == [4.0e9, 3.9e9]
    assert fixed[0][2] == pytest.approx(4.005272e9, rel=2e-7)
    assert fixed[1][2] - 3.9e9 == pytest.approx((4.005272e9 - 4.0e9) * (3.9 / 4.0) ** 3, rel=0.01)
    assert all("tran 5e-12 4.3e-09 0 5e-12" in deck for deck in decks) and len(decks) == 2
