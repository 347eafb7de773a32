# Tests of the cycle-by-cycle loop model
import numpy as np
import pytest
from scipy import signal

from loop_fixture import synthetic
from model import loop

STEP = 300e-12
PERIOD = 8e-9


def linear_error(current=200e-6, gain=250e6, c2=1.9e-12, cycles=300):
    """Phase error after a phase step of the continuous type-2 loop, at the reference edges."""
    r, c1, divide = 8.5e3, 45e-12, 32
    lag = r * c1 * c2 / (c1 + c2)
    numerator = [current * gain / divide * r * c1, current * gain / divide]
    denominator = [(c1 + c2) * lag, c1 + c2, 0, 0]
    system = signal.lti(denominator, np.polyadd(denominator, numerator))
    times = np.arange(cycles) * PERIOD
    _, response = signal.step(system, T=times)
    return -STEP * response


# Known answers

def test_start_offset_pulls_back_to_the_lock_point():
    # A start 20 mV above lock runs 5 MHz slow, so the feedback falls behind before it recovers
    errors = loop.phase_step(synthetic(), 8, 0.9, 27.0, STEP, 600, start_offset_v=0.02)
    assert np.max(errors) > 0
    assert abs(errors[-1]) < 2e-12


def test_phase_step_starts_in_lock_off_the_table():
    # The table puts 4.0 GHz at 0.9 V, so a start at 0.95 V is moved onto 32 f_ref
    here = loop.phase_step(synthetic(), 8, 0.95, 27.0, STEP, 300)
    assert np.max(np.abs(here - linear_error())) < 0.06 * STEP


def test_phase_step_follows_the_linear_loop():
    errors = loop.phase_step(synthetic(), 8, 0.9, 27.0, STEP, 300)
    assert errors[0] == pytest.approx(-STEP, abs=1e-15)
    assert np.max(np.abs(errors - linear_error())) < 0.06 * STEP
    assert abs(errors[-1]) < 0.01 * STEP


def test_double_pump_current_is_seen():
    # Sampling shows more at twice the bandwidth, so the match is looser
    errors = loop.phase_step(synthetic(current=400e-6), 8, 0.9, 27.0, STEP, 300)
    assert np.max(np.abs(errors - linear_error(current=400e-6))) < 0.08 * STEP
    assert np.max(np.abs(errors - linear_error())) > 0.15 * STEP


def test_gain_scale_acts_as_loop_gain():
    scaled = loop.phase_step(synthetic(), 8, 0.9, 27.0, STEP, 300, gain_scale=2.0)
    doubled = loop.phase_step(synthetic(current=400e-6), 8, 0.9, 27.0, STEP, 300)
    assert np.max(np.abs(scaled - doubled)) < 1e-13


def test_early_reference_mirrors_the_late_one():
    late = loop.phase_step(synthetic(), 8, 0.9, 27.0, STEP, 200)
    early = loop.phase_step(synthetic(), 8, 0.9, 27.0, -STEP, 200)
    assert early[0] == pytest.approx(STEP, rel=1e-3)
    assert np.max(np.abs(early + late)) < 0.03 * STEP


def test_unequal_pump_currents_leave_a_static_offset():
    # Sinking less than sourcing needs a longer up pulse, so the feedback settles late
    parameters = synthetic(mismatch=0.1)
    errors = loop.phase_step(parameters, 8, 0.9, 27.0, STEP, 600)
    assert errors[-1] > 0
    assert abs(errors[-1]) < 2e-12


def test_wrong_gain_sign_runs_away():
    errors = loop.phase_step(synthetic(gain=+250e6), 8, 0.9, 27.0, STEP, 300)
    assert np.max(np.abs(errors[50:])) > STEP


def test_frequency_offset_pulls_in_and_vctl_settles():
    model = loop.Loop(synthetic(), 27.0, 125e6, vctl=0.96)
    for _ in range(1500):
        model.cycle(8, 0, False, True)
    assert model.vctl == pytest.approx(0.9, abs=2e-3)
    assert abs(model.phase_error) < 2e-12
    assert model.slips == 0


def test_preset_holds_vctl_and_counts_frequency():
    model = loop.Loop(synthetic(), 27.0, 125e6, vctl=1.2)
    edges = []
    for _ in range(256):
        start = model.time
        cycle = model.cycle(7, 0, True, False)
        assert all(start <= edge < start + 8e-9 for edge in cycle)
        edges += cycle
    assert model.vctl == pytest.approx(0.9, abs=1e-3)
    # Code 7 runs 40 MHz fast at Vp, so 256 reference cycles hold about 258.5 feedback edges
    assert 257 <= len(edges) <= 260


def test_comparators_follow_vctl():
    model = loop.Loop(synthetic(), 27.0, 125e6, vctl=0.45)
    assert model.lo and not model.hi and model.gain == 0
    model = loop.Loop(synthetic(), 27.0, 125e6, vctl=0.95)
    assert model.gain == 1
    model = loop.Loop(synthetic(), 27.0, 125e6, vctl=1.35)
    assert model.hi and not model.lo and model.gain == 3


def test_large_offset_slips():
    model = loop.Loop(synthetic(), 27.0, 125e6, vctl=1.7)
    for _ in range(50):
        model.cycle(8, 0, False, True)
    assert model.slips > 0


# Garbled inputs

def test_bad_step_fails():
    with pytest.raises(ValueError, match="half a reference period"):
        loop.phase_step(synthetic(), 8, 0.9, 27.0, 5e-9, 10)


def test_bad_cycle_count_fails():
    with pytest.raises(ValueError, match="cycles"):
        loop.phase_step(synthetic(), 8, 0.9, 27.0, STEP, 0)


def test_bad_trim_fails():
    with pytest.raises(ValueError, match="trim"):
        loop.phase_step(synthetic(), 8, 0.9, 27.0, STEP, 10, trim=9)


def test_edges_on_the_reference_edge_stay_locked():
    # Near 32 f_ref every feedback edge lands close to a cycle boundary
    model = loop.Loop(synthetic(), 27.0, 125e6, vctl=0.9)
    model.frequency_offset = -1e-3
    for _ in range(2000):
        model.cycle(8, 0, False, True)
    assert model.vctl == pytest.approx(0.9, abs=1e-3)
    assert model.slips == 0
    assert len(model.fb_edges) in (1999, 2000, 2001)


def test_pump_current_follows_the_loop_temperature():
    parameters = synthetic()
    parameters.pump["sink_a"][1] = [[value * 1.4 for value in row] for row in parameters.pump["sink_a"][1]]
    model = loop.Loop(parameters, -40.0, 125e6, vctl=0.9)
    model.cycle(8, 0, False, True)
    cold = model.sink
    model.temperature = 125.0
    model.cycle(8, 0, False, True)
    assert model.sink == pytest.approx(1.4 * cold, rel=1e-6)


# Measured charge a cycle

def test_double_charge_acts_as_double_current():
    # Twice the DC current's charge at every skew, delivered at each pulse's end
    errors = loop.phase_step(synthetic(charge_gain=2.0, charge_span=1.0), 8, 0.9, 27.0, STEP, 300)
    assert np.max(np.abs(errors - linear_error(current=400e-6))) < 0.08 * STEP
    assert np.max(np.abs(errors - linear_error())) > 0.15 * STEP


def test_steep_charge_near_lock_speeds_the_tail():
    # Twice the slope within 30 ps only: the first 300 ps swing is the DC loop's, the tail is faster
    plain = loop.phase_step(synthetic(), 8, 0.9, 27.0, STEP, 300)
    steep = loop.phase_step(synthetic(charge_gain=2.0), 8, 0.9, 27.0, STEP, 300)
    assert steep[1] == pytest.approx(plain[1], rel=0.05)
    assert np.max(np.abs(steep - plain)) > 0.02 * STEP


@pytest.mark.parametrize("offset", [5e-12, -5e-12])
def test_zero_charge_skew_is_the_static_offset(offset):
    errors = loop.phase_step(synthetic(charge_offset=offset), 8, 0.9, 27.0, STEP, 800)
    assert errors[-1] == pytest.approx(offset, abs=0.3e-12)


def test_coincident_edges_deliver_the_static_offset():
    # The table gives -1 fC at zero skew, so vctl rises by 1 fC over 1.9 pF at once
    model = loop.Loop(synthetic(charge_offset=5e-12), 27.0, 125e6, vctl=0.9)
    model._update(0)
    model.feedback_edge(True)
    model.reference_edge(True)
    assert model.state == 0
    assert model.vctl - 0.9 == pytest.approx(200e-6 * 5e-12 / 1.9e-12, rel=1e-6)


def test_pulse_end_adds_only_what_the_dc_current_missed():
    # A 20 ps late fb at twice the slope: the pulse delivered 4 fC, the table asks 8 fC
    model = loop.Loop(synthetic(charge_gain=2.0), 27.0, 125e6, vctl=0.9)
    model._update(0)
    model.reference_edge(True)
    model.time += 20e-12
    model.feedback_edge(True)
    assert model.vctl - 0.9 == pytest.approx(-4e-15 / 1.9e-12, rel=1e-6)


def test_trim_without_charge_fails_in_the_loop():
    parameters = synthetic()
    for key in ("skew_s", "charge_c", "source_a", "sink_a"):
        parameters.charge[key] = [row[:1] for row in parameters.charge[key]]
    parameters.charge["trims"] = parameters.charge["trims"][:1]
    with pytest.raises(ValueError, match="no measured charge"):
        loop.phase_step(parameters, 8, 0.9, 27.0, STEP, 10, trim=0)
