# R3 and the varactor's wells in the loop model

import math

import numpy as np
import pytest

from model import linear, loop, noise, params
from tests.loop_fixture import synthetic

R3 = 1e3
WELL = 1.9e-12


def with_wells(c2=0.5e-12, r3=R3, well=WELL, **options):
    """The synthetic loop with C2 on the pump's output and the wells behind R3."""
    parameters = synthetic(c2=c2, **options)
    parameters.filter["r3_ohm"] = r3
    parameters.node["well_capacitance_f"] = [[well, well], [well, well]]
    return parameters


# Filter fit

def well_admittance(frequency, r3, parasitic=20e-15):
    s = 2j * np.pi * np.asarray(frequency)
    return 1 / r3 + s * parasitic


def test_well_resistor_is_read_from_its_port():
    frequency = np.logspace(4, 9, 51)
    assert params.fit_well_resistor(frequency, well_admittance(frequency, 1015.0)) == pytest.approx(1015.0, rel=1e-3)


def test_well_resistor_is_not_mistaken_for_its_double():
    frequency = np.logspace(4, 9, 51)
    assert params.fit_well_resistor(frequency, well_admittance(frequency, 2030.0)) == pytest.approx(2030.0, rel=1e-3)


@pytest.mark.parametrize("case", ["capacitor", "nan", "few", "zero"])
def test_garbled_well_port_fails(case):
    frequency = np.logspace(4, 9, 51)
    admittance = well_admittance(frequency, 1e3)
    if case == "capacitor":
        admittance = 2j * np.pi * frequency * 1e-12
    elif case == "nan":
        admittance[3] = np.nan
    elif case == "few":
        frequency = frequency[-10:]
        admittance = admittance[-10:]
    else:
        admittance[0] = 0
    with pytest.raises(ValueError):
        params.fit_well_resistor(frequency, admittance)


# Parameter set

def test_wells_add_to_the_node_and_reach_the_linear_loop():
    parameters = with_wells()
    assert parameters.pump_capacitance(0.9, 27.0) == pytest.approx(0.5e-12)
    assert parameters.well_capacitance(0.9, 27.0) == pytest.approx(WELL)
    assert parameters.node_capacitance(0.9, 27.0) == pytest.approx(0.5e-12 + WELL)
    inputs = parameters.noise_inputs(8, 0.9, 27.0, 0)
    assert inputs["r3_ohm"] == R3 and inputs["cw_f"] == pytest.approx(WELL) and inputs["c2_f"] == pytest.approx(0.5e-12)


def test_parameters_without_wells_keep_the_whole_node_on_vctl():
    parameters = synthetic(c2=1.9e-12)
    assert parameters.well_resistance() == 0.0 and parameters.well_capacitance(0.9, 27.0) == 0.0
    assert parameters.node_capacitance(0.9, 27.0) == pytest.approx(1.9e-12)


# Linear loop

LOOP = dict(icp_a=150e-6, kvco_hz_per_v=300e6, r_ohm=8.5e3, c1_f=55e-12, c2_f=0.5e-12)


def test_wells_without_r3_are_the_old_c2():
    merged = dict(LOOP, c2_f=0.5e-12 + WELL)
    split = dict(LOOP, r3_ohm=0.0, cw_f=WELL)
    assert linear.phase_margin_deg(**split) == pytest.approx(linear.phase_margin_deg(**merged), abs=1e-6)
    assert linear.bandwidth_hz(**split) == pytest.approx(linear.bandwidth_hz(**merged), rel=1e-9)


def test_r3_moves_the_pole_from_r_cw_to_r_plus_r3():
    # With no C2 the wells' capacitance sits behind R + R3 instead of R, well above the zero
    merged = dict(LOOP, c2_f=WELL, delay_s=0.0)
    split = dict(LOOP, c2_f=0.0, r3_ohm=R3, cw_f=WELL, delay_s=0.0)
    omega = 2 * math.pi * linear.crossover_hz(**split)
    expected = math.atan(omega * (LOOP["r_ohm"] + R3) * WELL) - math.atan(omega * LOOP["r_ohm"] * WELL)
    lost = linear.phase_margin_deg(**merged) - linear.phase_margin_deg(**split)
    assert lost == pytest.approx(math.degrees(expected), rel=0.05)
    assert 0.5 < lost < 3


def test_phase_sum_agrees_with_the_complex_gain():
    loop_values = dict(LOOP, r3_ohm=R3, cw_f=WELL, alpha=0.2, tau_s=3.7e-9)
    crossing = linear.crossover_hz(**loop_values)
    gain = linear.open_loop(np.array([crossing]), **loop_values)[0]
    assert linear.phase_margin_deg(**loop_values) == pytest.approx(180 + math.degrees(np.angle(gain)), abs=1e-6)


@pytest.mark.parametrize("name", ["r3_ohm", "cw_f"])
def test_negative_well_values_fail(name):
    with pytest.raises(ValueError, match=name):
        linear.phase_margin_deg(**dict(LOOP, **{name: -1.0}))


# Time-domain loop

def test_pump_charge_is_shared_by_every_capacitor():
    parameters = with_wells()
    model = loop.Loop(parameters, 27.0, 125e6, vctl=0.9, band=8)
    model._update(0)
    vctl, middle, well, gate = model._segment(np.linspace(0, 4e-9, 5), 100e-6, None)
    charge = 0.5e-12 * vctl + 45e-12 * middle + WELL * well
    assert charge[-1] - charge[0] == pytest.approx(100e-6 * 4e-9, rel=1e-6)
    assert vctl[-1] > well[-1] > 0.9 and middle[-1] > 0.9


def test_a_pulse_end_steps_vctl_and_leaves_the_wells():
    parameters = with_wells(alpha=0.2, tau=3.7e-9, charge_gain=1.5)
    model = loop.Loop(parameters, 27.0, 125e6, vctl=0.9, band=8)
    model._update(0)
    model._end_pulse(20e-12)
    assert model.well == 0.9 and model.gate == 0.0
    assert model.vctl != 0.9


def test_wells_follow_vctl_within_r3_cw():
    parameters = with_wells()
    model = loop.Loop(parameters, 27.0, 125e6, vctl=0.9, band=8)
    model._update(0)
    model.vctl = 1.0
    vctl, _, well, _ = model._segment(np.array([0.0, 1e-9, 150e-9]), 0.0, None)
    assert well[0] == 0.9
    assert 0.9 < well[1] < vctl[1]
    assert abs(well[2] - vctl[2]) < 1e-4


def test_step_without_r3_matches_the_merged_node():
    split = with_wells(r3=1e-3)
    merged = synthetic(c2=0.5e-12 + WELL)
    errors = [loop.phase_step(parameters, 8, 0.9, 27.0, 300e-12, 40) for parameters in (split, merged)]
    assert np.max(np.abs(errors[0] - errors[1])) < 0.2e-12


def test_step_with_r3_settles_close_to_the_merged_node():
    split = with_wells()
    merged = synthetic(c2=0.5e-12 + WELL)
    errors = [loop.phase_step(parameters, 8, 0.9, 27.0, 300e-12, 60) for parameters in (split, merged)]
    assert np.max(np.abs(errors[0] - errors[1])) < 15e-12
    assert np.max(np.abs(errors[0] - errors[1])) > 0.2e-12


# Noise

def test_well_resistor_noise_reaches_the_wells_in_band_and_fades_above_the_pole():
    values = dict(noise.NOMINAL_LOOP, c2_f=0.5e-12, r3_ohm=R3, cw_f=WELL)
    offsets = np.array([1e3, 1e9])
    sources = {name: np.zeros(2) for name in ("oscillator", "pump", "filter", "gates", "reference", "divider")}
    sources["well"] = np.full(2, 1e-17)
    shaped = noise.closed_loop(offsets, values, sources)
    tuning = (2 * np.pi * values["kvco_hz_per_v"] / (2 * np.pi * 1e9)) ** 2
    assert shaped["well_resistor"][1] < 0.01 * 1e-17 * tuning
    assert np.all(shaped["filter_resistor"] == 0)


def test_filter_resistor_share_without_r3_is_the_old_one():
    offsets = np.array([3e6])
    sources = {name: np.zeros(1) for name in ("oscillator", "pump", "gates", "reference", "divider")}
    sources["filter"] = np.full(1, 1e-16)
    old = noise.closed_loop(offsets, dict(noise.NOMINAL_LOOP), sources)["filter_resistor"][0]
    s = 2j * np.pi * offsets[0]
    r, c1, c2 = (noise.NOMINAL_LOOP[name] for name in ("r_ohm", "c1_f", "c2_f"))
    share = abs(c1 / (c1 + c2 + s * r * c1 * c2)) ** 2
    gain = noise.loop_gain(offsets, *(noise.NOMINAL_LOOP[name] for name in ("icp_a", "kvco_hz_per_v", "r_ohm", "c1_f",
                                                                           "c2_f", "divide", "delay_s", "alpha",
                                                                           "tau_s")))[0]
    doublet = (1 + s * noise.NOMINAL_LOOP["tau_s"] * (1 - noise.NOMINAL_LOOP["alpha"])) / (1 + s * noise.NOMINAL_LOOP["tau_s"])
    tuning = abs(2 * np.pi * noise.NOMINAL_LOOP["kvco_hz_per_v"] * doublet / s) ** 2
    assert old == pytest.approx(1e-16 * share * tuning * abs(1 / (1 + gain)) ** 2, rel=1e-9)
