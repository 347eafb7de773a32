# Tests of the phase noise budget
import math
from pathlib import Path

import numpy as np
import pytest

from model import noise, noise_decks

ROOT = Path(__file__).resolve().parent.parent
CARRIER = 4e9


# Analyser reading

def test_sideband_reading_gives_minus_98():
    # -70 dBm in 1 kHz at 1 MHz offset on a -2 dBm carrier
    assert noise.dbc_per_hz(-70, 1e3, -2) == pytest.approx(-98.0, abs=1e-9)


def test_wider_bandwidth_reads_lower():
    assert noise.dbc_per_hz(-70, 2e3, -2) == pytest.approx(-101.01, abs=0.01)
    assert noise.dbc_per_hz(-70, 1e3, 1) == pytest.approx(-101.0, abs=1e-9)


def test_bad_reading_fails():
    with pytest.raises(ValueError):
        noise.dbc_per_hz(-70, 0, -2)
    with pytest.raises(ValueError):
        noise.dbc_per_hz(float("nan"), 1e3, -2)


# Integration

def test_flat_floor_gives_analytic_jitter():
    offsets = np.logspace(3, 8, 101)
    level = np.full(offsets.shape, -100.0)
    expected = math.sqrt(2 * 1e-10 * (62.5e6 - 10e3)) / (2 * math.pi * CARRIER)
    assert noise.jitter_seconds(offsets, level, CARRIER) == pytest.approx(expected, rel=1e-6)
    # 0.112 rad rms, 4.45 ps at 4 GHz
    assert noise.jitter_seconds(offsets, level, CARRIER) * 1e12 == pytest.approx(4.448, abs=1e-3)


def test_twenty_db_per_decade_slope_integrates_exactly():
    offsets = np.logspace(3, 8, 11)
    level = -100 - 20 * np.log10(offsets / 1e6)
    expected = 2 * 1e-10 * 1e12 * (1 / 10e3 - 1 / 62.5e6)
    assert noise.integrated_phase(offsets, level) == pytest.approx(expected, rel=1e-9)


def test_three_db_more_doubles_the_variance():
    offsets = np.logspace(3, 8, 51)
    low = noise.integrated_phase(offsets, np.full(offsets.shape, -110.0))
    high = noise.integrated_phase(offsets, np.full(offsets.shape, -110.0 + 10 * math.log10(2)))
    assert high == pytest.approx(2 * low, rel=1e-9)


def test_band_edges_are_honoured():
    offsets = np.logspace(3, 8, 51)
    level = np.full(offsets.shape, -100.0)
    narrow = noise.integrated_phase(offsets, level, band=(1e6, 2e6))
    assert narrow == pytest.approx(2 * 1e-10 * 1e6, rel=1e-9)


def test_spectrum_short_of_the_band_fails():
    offsets = np.logspace(4.5, 8, 11)
    with pytest.raises(ValueError):
        noise.jitter_seconds(offsets, np.full(offsets.shape, -100.0), CARRIER)


@pytest.mark.parametrize("bad", ["nan", "falling", "short"])
def test_garbled_spectrum_fails(bad):
    offsets = np.logspace(3, 8, 11)
    level = np.full(offsets.shape, -100.0)
    if bad == "nan":
        level[3] = np.nan
    elif bad == "falling":
        offsets = offsets[::-1]
    else:
        level = level[:-1]
    with pytest.raises(ValueError):
        noise.integrated_phase(offsets, level)


# Leeson's equation

def test_leeson_known_value():
    # F = 2, 1 mW, Q = 10, 4 GHz, 1 MHz offset, 27 C, no flicker
    level = noise.leeson([1e6], CARRIER, 10, 1e-3, 2, 0.0, 27.0)[0]
    expected = 10 * math.log10(2 * 2 * 1.380649e-23 * 300.15 / 1e-3 * (1 + (4e9 / 2e7) ** 2))
    assert level == pytest.approx(expected, abs=1e-9)
    assert level == pytest.approx(-121.78, abs=0.01)


def test_leeson_corner_adds_three_db_at_the_corner():
    plain = noise.leeson([1e5], CARRIER, 10, 1e-3, 2, 0.0, 27.0)[0]
    lifted = noise.leeson([1e5], CARRIER, 10, 1e-3, 2, 1e5, 27.0)[0]
    assert lifted - plain == pytest.approx(10 * math.log10(2), abs=1e-9)


def test_fit_returns_the_factor_that_made_the_spectrum():
    f0, q, power, temperature = CARRIER, 9.0, 1.1e-3, 27.0
    offset = 1e6
    target = noise.leeson([offset], f0, q, power, 3.0, 0.0, temperature)[0]
    # Turn the Leeson level at the offset back into the white coefficient of S_phi
    white = 2 * 10 ** (target / 10) * (2 * math.pi * offset) ** 2
    factor, corner = noise.fit_leeson(white, 0.5 * white * 1e5, f0, q, power, temperature)
    assert factor == pytest.approx(3.0, rel=1e-3)
    assert corner == pytest.approx(0.5e5, rel=1e-9)


def test_fit_rejects_a_missing_white_term():
    with pytest.raises(ValueError):
        noise.fit_leeson(0.0, 1.0, CARRIER, 9, 1e-3, 27)


# Q from the open-loop phase

def rlc_phase(frequency, q, f0=CARRIER, inductance=1.2e-9):
    omega = 2 * np.pi * frequency
    omega0 = 2 * np.pi * f0
    capacitance = 1 / (omega0 ** 2 * inductance)
    resistance = q * omega0 * inductance
    impedance = 1 / (1 / resistance + 1j * omega * capacitance + 1 / (1j * omega * inductance))
    # Transconductor into the tank, as the opened pair sees it
    return np.angle(5e-3 * impedance)


@pytest.mark.parametrize("q", [5.0, 10.0, 20.0])
def test_rlc_tank_gives_its_q(q):
    frequency = np.linspace(3e9, 5.5e9, 1001)
    found_f0, found_q = noise.q_from_phase(frequency, rlc_phase(frequency, q))
    assert found_f0 == pytest.approx(CARRIER, rel=1e-4)
    assert found_q == pytest.approx(q, rel=0.01)


def test_q_fit_is_not_thrown_by_a_wrapped_phase():
    frequency = np.linspace(3e9, 5.5e9, 1001)
    # An inverting stage shifts the phase by pi, which must not be read as a crossing
    shifted = np.angle(np.exp(1j * (rlc_phase(frequency, 10.0) + 2 * np.pi)))
    assert noise.q_from_phase(frequency, shifted)[1] == pytest.approx(10.0, rel=0.01)


def test_sweep_without_resonance_fails():
    frequency = np.linspace(3e9, 5.5e9, 101)
    with pytest.raises(ValueError):
        noise.q_from_phase(frequency, np.full(frequency.shape, -0.5))
    with pytest.raises(ValueError):
        noise.q_from_phase(frequency, np.full(frequency.shape, np.nan))


# Impulse sensitivity

def test_crossings_of_a_sine():
    period = 250e-12
    time = np.arange(0, 20 * period, 1.25e-12)
    value = np.sin(2 * np.pi * (time - 30e-12) / period)
    found = noise.rising_crossings(time, value)
    expected = 30e-12 + period * np.arange(found.size)
    assert found.size == 20
    assert np.max(np.abs(found - expected)) < 1e-16


def synthetic_runs(sensitivity, charge, count=24, gap=6, period=250e-12, cycles=200):
    """Crossing times of two runs kicked with opposite signs, from a known sensitivity g(x) in rad/C."""
    kicks = noise.kick_times(4e-9 + 0.1 * period, period, count, gap)
    signs = noise_decks.kick_signs(count)
    base = np.arange(cycles) * period
    runs = []
    for run_sign in (1, -1):
        phase = np.zeros(cycles)
        for kick, sign in zip(kicks, signs):
            x = 2 * np.pi * ((kick % period) / period)
            # A phase advance moves later crossings earlier
            phase[base > kick] += run_sign * sign * charge * sensitivity(x)
        runs.append(base - phase / (2 * np.pi) * period)
    return kicks, signs, runs


def test_isf_is_recovered_from_kicked_runs():
    def sensitivity(x):
        return 4e11 * np.cos(x) + 5e10
    kicks, signs, (plus, minus) = synthetic_runs(sensitivity, 10e-15)
    x, g = noise.isf_from_runs(plus, minus, kicks, 10e-15 * signs)
    assert np.allclose(g, sensitivity(x), rtol=0, atol=1e-3 * 4e11)
    fit = noise.fourier_fit(x, g)
    assert fit(np.array([0.0]))[0] == pytest.approx(4.5e11, rel=1e-3)
    assert fit(np.array([np.pi]))[0] == pytest.approx(-3.5e11, rel=1e-3)


def test_swapped_runs_flip_the_sign():
    def sensitivity(x):
        return 4e11 * np.sin(x)
    kicks, signs, (plus, minus) = synthetic_runs(sensitivity, 10e-15)
    _, forward = noise.isf_from_runs(plus, minus, kicks, 10e-15 * signs)
    _, backward = noise.isf_from_runs(minus, plus, kicks, 10e-15 * signs)
    assert np.allclose(forward, -backward)


def test_kick_charge_scales_the_sensitivity():
    def sensitivity(x):
        return 3e11 * np.cos(x)
    kicks, signs, (plus, minus) = synthetic_runs(sensitivity, 10e-15)
    # Stating twice the charge that was injected halves the sensitivity
    _, stated = noise.isf_from_runs(plus, minus, kicks, 20e-15 * signs)
    _, right = noise.isf_from_runs(plus, minus, kicks, 10e-15 * signs)
    assert np.allclose(stated, 0.5 * right)


def test_too_few_crossings_fail():
    with pytest.raises(ValueError):
        noise.isf_from_runs(np.arange(5) * 250e-12, np.arange(5) * 250e-12, [1e-9], 1e-14)


def test_zero_charge_fails():
    kicks, signs, (plus, minus) = synthetic_runs(lambda x: 1e11 * np.cos(x), 10e-15)
    with pytest.raises(ValueError):
        noise.isf_from_runs(plus, minus, kicks, 0.0)


# Sources over the cycle

def test_stationary_white_source():
    g = np.full(16, 2e11)
    white, flicker = noise.cyclostationary_terms(g, np.full(16, 1e-22), np.zeros(16))
    assert white == pytest.approx(4e22 * 1e-22)
    assert flicker == 0.0


def test_flicker_lifts_only_through_the_mean_sensitivity():
    x = 2 * np.pi * np.arange(32) / 32
    flicker = np.full(32, 1e-16)
    _, balanced = noise.cyclostationary_terms(3e11 * np.cos(x), np.zeros(32), flicker)
    _, offset = noise.cyclostationary_terms(3e11 * np.cos(x) + 1e11, np.zeros(32), flicker)
    assert balanced == pytest.approx(0.0, abs=1e-6)
    assert offset == pytest.approx(1e22 * 1e-16, rel=1e-9)


def test_noise_only_where_the_sensitivity_is_counts():
    x = 2 * np.pi * np.arange(32) / 32
    g = np.where(x < np.pi, 2e11, 0.0)
    white_on = np.where(x < np.pi, 1e-22, 0.0)
    white_off = np.where(x < np.pi, 0.0, 1e-22)
    assert noise.cyclostationary_terms(g, white_on, np.zeros(32))[0] == pytest.approx(0.5 * 4e22 * 1e-22)
    assert noise.cyclostationary_terms(g, white_off, np.zeros(32))[0] == 0.0


def test_negative_density_fails():
    with pytest.raises(ValueError):
        noise.cyclostationary_terms(np.ones(4), -np.ones(4), np.zeros(4))


def test_white_and_flicker_split():
    frequency = np.array(noise_decks.NOISE_FREQUENCIES)
    density = 1e-22 + 1e-16 / frequency
    white, flicker = noise.white_and_flicker(frequency, density)
    assert white == pytest.approx(1e-22 + 1e-25, rel=1e-9)
    assert flicker == pytest.approx(1e-16, rel=1e-5)


# Loop transfer

LOOP = dict(noise.NOMINAL_LOOP)


def test_reference_noise_is_multiplied_in_band_and_filtered_out_of_band():
    offsets = np.array([1e4, 60e6])
    sources = {name: np.zeros(2) for name in ("oscillator", "pump", "filter", "gates", "divider")}
    sources["reference"] = np.full(2, 1e-30)
    shaped = noise.closed_loop(offsets, LOOP, sources)["reference_path"]
    assert shaped[0] == pytest.approx((2 * np.pi * 4e9) ** 2 * 1e-30, rel=0.01)
    assert shaped[1] < 0.01 * shaped[0]


def test_oscillator_noise_is_suppressed_in_band_and_passed_out_of_band():
    offsets = np.array([1e4, 60e6])
    sources = {name: np.zeros(2) for name in ("pump", "filter", "gates", "reference", "divider")}
    sources["oscillator"] = np.full(2, 1e-10)
    shaped = noise.closed_loop(offsets, LOOP, sources)["oscillator"]
    assert shaped[0] < 1e-4 * 1e-10
    assert shaped[1] == pytest.approx(1e-10, rel=0.05)


def test_pump_noise_in_band_is_divided_by_the_detector_gain():
    # Far inside the loop the output follows i_n / (Icp / 2 pi) times N
    offsets = np.array([1e3])
    sources = {name: np.zeros(1) for name in ("oscillator", "filter", "gates", "reference", "divider")}
    sources["pump"] = np.full(1, 1e-22)
    shaped = noise.closed_loop(offsets, LOOP, sources)["pump"]
    expected = 1e-22 * (2 * np.pi * 32 / LOOP["icp_a"]) ** 2
    assert shaped[0] == pytest.approx(expected, rel=0.01)


def test_loop_gain_crosses_unity_near_two_megahertz():
    offsets = np.logspace(5, 8, 3001)
    gain = np.abs(noise.loop_gain(offsets, 200e-6, 245e6, 8.5e3, 45e-12, 1.9e-12))
    crossover = offsets[np.argmin(np.abs(gain - 1))]
    assert 1.5e6 < crossover < 3e6


def test_missing_loop_value_fails():
    partial = dict(LOOP)
    del partial["r_ohm"]
    with pytest.raises(KeyError):
        noise._loop_values(partial, 8, 0.9, 27.0, 0)
    broken = dict(LOOP, icp_a=-1.0)
    with pytest.raises(ValueError):
        noise._loop_values(broken, 8, 0.9, 27.0, 0)


def test_loop_values_come_from_the_operating_point_method():
    class Parameters:
        def noise_inputs(self, band, vctl, temperature, trim):
            return dict(LOOP, icp_a=100e-6 * (1 + trim / 16))
    assert noise._loop_values(Parameters(), 8, 0.9, 27.0, 8)["icp_a"] == pytest.approx(150e-6)


# Edges

def test_edge_jitter_known_value():
    # 1e-23 A^2/Hz over a 56 ps transition against 262 uA
    sigma = noise.edge_jitter(1e-23, 262e-6, 1.8 / 56e-12)
    assert sigma == pytest.approx(math.sqrt(1e-23 * 56e-12 / 2) / 262e-6, rel=1e-9)
    assert noise.edge_jitter(4e-23, 262e-6, 1.8 / 56e-12) == pytest.approx(2 * sigma)
    assert noise.edge_density(sigma, 125e6) == pytest.approx(2 * sigma ** 2 / 125e6)


def test_edge_without_current_fails():
    with pytest.raises(ValueError):
        noise.edge_jitter(1e-23, 0.0, 1e10)


# Netlist handling

def test_core_is_opened_at_the_pair_gates():
    text = (ROOT / "spice" / "yc_vco_core.spice").read_text()
    opened, pair, names = noise_decks.open_core(text)
    assert sorted(pair) == ["xneg", "xpos"]
    assert "xtail" in names
    lines = {line.split()[0]: line.split() for line in opened.splitlines() if line.startswith("x")}
    assert lines["xpos"][1:3] == ["tank_p", "drive_n"]
    assert lines["xneg"][1:3] == ["tank_n", "drive_p"]
    assert lines["xpos_load"][1:3] == ["hold", "tank_n"]
    assert opened.splitlines()[0].split()[-3:] == ["drive_p", "drive_n", "hold"]


def test_level_takes_the_opened_core():
    text = (ROOT / "spice" / "yc_vco.spice").read_text()
    opened, instance = noise_decks.open_level(text)
    assert instance == "xcore"
    assert "yc_vco_core_open" in opened and " yc_vco_core\n" not in opened + "\n"


def test_core_without_a_pair_fails():
    text = ".subckt yc_vco_core vdd vss ctap tank_p tank_n pbias\nr1 tank_p tank_n 100\n.ends\n"
    with pytest.raises(ValueError):
        noise_decks.open_core(text)
    with pytest.raises(ValueError):
        noise_decks.open_core("* nothing here\n")


def test_divider_inverters_are_found():
    text = (ROOT / "spice" / "yc_div8.spice").read_text()
    nfet, pfet = noise_decks.inverter(text, "yc_div8", "out")
    assert (nfet[0], pfet[0]) == ("xobn", "xobp")
    assert nfet[2] == pfet[2] == "sb3"


def test_node_without_an_inverter_fails():
    text = (ROOT / "spice" / "yc_div8.spice").read_text()
    # pu1 has only a pull-up, and the output stage of a missing cell has nothing
    with pytest.raises(ValueError):
        noise_decks.inverter(text, "yc_div8", "pu1")
    with pytest.raises(ValueError):
        noise_decks.inverter(text, "yc_div4", "out")


def test_worst_edge_in_both_orders():
    assert noise.worst_edge(1e-13, 2e-13) == 2e-13
    assert noise.worst_edge(2e-13, 1e-13) == 2e-13


def test_decaying_ring_is_told_from_a_running_oscillator():
    time = np.linspace(0, 4e-9, 4001)
    running = 0.4 * np.sin(2 * np.pi * 4e9 * time)
    decaying = running * np.exp(-time / 5e-9)
    assert noise.amplitude_ratio(time, running, 3e-9, 4e-9) == pytest.approx(1.0, abs=0.01)
    assert noise.amplitude_ratio(time, decaying, 3e-9, 4e-9) == pytest.approx(math.exp(-0.2), abs=0.01)
    with pytest.raises(ValueError):
        noise.amplitude_ratio(time, np.zeros(time.shape), 3e-9, 4e-9)


def test_a_wider_gap_fits_fewer_harmonics():
    # 24 samples with one gap of 0.48 rad still carry a third harmonic exactly
    x = np.concatenate([[0.0], np.linspace(0.48, 2 * np.pi - 0.2, 23)])
    values = 1 + np.cos(x) - 0.3 * np.sin(3 * x)
    fit = noise.fourier_fit(x, values)
    phases = np.linspace(0, 2 * np.pi, 50)
    assert fit(phases) == pytest.approx(1 + np.cos(phases) - 0.3 * np.sin(3 * phases), abs=1e-9)


def test_kicks_leaving_part_of_the_cycle_fail():
    x = np.linspace(0, np.pi, 24)
    with pytest.raises(ValueError):
        noise.fourier_fit(x, np.cos(x))


def test_an_extra_early_crossing_does_not_shift_the_pairing():
    def sensitivity(x):
        return 4e11 * np.cos(x)
    kicks, signs, (plus, minus) = synthetic_runs(sensitivity, 10e-15)
    padded = np.concatenate(([plus[0] - 130e-12], plus))
    x, g = noise.isf_from_runs(padded, minus, kicks, 10e-15 * signs)
    assert np.allclose(g, sensitivity(x), rtol=0, atol=1e-3 * 4e11)


# Decks

def pwl_charges(source_line):
    """Charge of each triangular pulse in a kick source, with kick_sign = 1."""
    body = source_line.split("pwl(")[1].rstrip(")")
    values = [token.replace("{kick_sign*", "").rstrip("}") for token in body.split()]
    points = np.array([float(value) for value in values]).reshape(-1, 2)
    charges = []
    for start in range(1, points.shape[0], 3):
        time, current = points[start:start + 3, 0], points[start:start + 3, 1]
        charges.append(np.trapezoid(current, time) if hasattr(np, "trapezoid") else np.trapz(current, time))
    return np.array(charges)


def test_kick_deck_carries_each_charge_once_with_alternating_signs():
    tank = noise.kick_times(4e-9, 250e-12, 4, 6)
    tap = noise.kick_times(12e-9, 250e-12, 2, 6)
    deck = noise_decks.kick_deck("header.spice", "cells.spice", 8, 0.9, 27.0, tank, tap, 16e-9)
    lines = {line.split()[0]: line for line in deck.splitlines() if line.startswith("ikick")}
    assert np.allclose(pwl_charges(lines["ikick_tank"]), noise_decks.TANK_CHARGE * np.array([1, -1, 1, -1]), rtol=1e-6)
    assert np.allclose(pwl_charges(lines["ikick_tap"]), noise_decks.TAP_CHARGE * np.array([1, -1]), rtol=1e-6)
    assert lines["ikick_tank"].split()[1:3] == ["0", "tank_p"]
    assert "alterparam kick_sign=-1" in deck and "wrdata kick_minus.txt" in deck


def test_kicks_sweep_more_than_one_cycle():
    period = 250e-12
    kicks = noise.kick_times(4e-9, period, 24, 6)
    phases = (kicks - 4e-9) / period % 1.0
    assert np.ptp(np.unwrap(2 * np.pi * phases)) / (2 * np.pi) == pytest.approx(noise_decks.SWEEP_CYCLES * 23 / 24, rel=1e-6)


def test_bias_deck_holds_every_point():
    points = [(0.8, 0.8, 0.79), (0.9, 0.7, 0.81), (1.0, 0.6, 0.83)]
    deck = noise_decks.bias_deck("header.spice", "cells.spice", 27.0, points, ["onoise.m.xcore.xpos.mx"])
    assert deck.count("noise v(sum) vtp") == 3
    assert "alter vtn dc = 0.6" in deck and "wrdata bias_02.txt" in deck


def test_noise_table_with_missing_columns_fails(tmp_path):
    table = tmp_path / "bias_00.txt"
    table.write_text("1e3 1e-9 1e3 2e-10\n1e4 5e-10 1e4 1e-10\n")
    frequency, columns = noise._read_spectrum(table, 2)
    assert frequency.tolist() == [1e3, 1e4] and columns[1][0] == 2e-10
    with pytest.raises(RuntimeError):
        noise._read_spectrum(table, 3)
    with pytest.raises(RuntimeError):
        noise._read_spectrum(tmp_path / "absent.txt", 1)
    table.write_text("1e3 nan\n1e4 1e-10\n")
    with pytest.raises(RuntimeError):
        noise._read_spectrum(table, 1)


@pytest.mark.parametrize("trim, bits", [(0, "0000"), (-8, "0001"), (7, "1110"), (-1, "1111")])
def test_pump_deck_sets_the_signed_trim(trim, bits):
    deck = noise_decks.pump_deck("header.spice", "cells.spice", 27.0, trim, 0.9)
    levels = {line.split()[0]: line.split()[3] for line in deck.splitlines() if line.startswith("vt")}
    assert "".join("1" if levels[f"vt{bit}"] == "{1*vdd}" else "0" for bit in range(4)) == bits


def test_pump_run_covers_the_overlap_pulse():
    # The edges start at 2 ns and the pulse ends near 2.47 ns, so the run must reach past 2.6 ns
    deck = noise_decks.pump_deck("header.spice", "cells.spice", 27.0, 0, 0.9)
    (tran,) = [line.split() for line in deck.splitlines() if line.startswith("tran ")]
    assert float(tran[2]) > 2.6e-9
    assert float(tran[4]) <= 3e-12
    assert deck.index("meas tran up_fall") > deck.index("tran 2p")


def test_pair_split_into_repeated_instances():
    text = "\n".join([
        ".subckt yc_vco_core vdd vss ctap tank_p tank_n pbias",
        "xtail ctap pbias vdd vdd sky130_fd_pr__pfet_01v8 w=800 l=1 nf=80",
        "xpos1 tank_p tank_n vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.3 nf=10",
        "xpos2 tank_p tank_n vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.3 nf=10",
        "xneg1 tank_n tank_p vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.3 nf=10",
        "xneg2 tank_n tank_p vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.3 nf=10",
        ".ends yc_vco_core",
    ])
    assert noise_decks.pair_sides(text) == (["xpos1", "xpos2"], ["xneg1", "xneg2"])
    opened = noise_decks.open_core(text)[0]
    assert opened.count("drive_n vss") == 2 and opened.count("drive_p vss") == 2
