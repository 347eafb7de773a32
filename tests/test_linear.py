# Tests of the linear loop response
import math

import numpy as np
import pytest

from model import linear

DIVIDE = 32


def first_order(bandwidth):
    """Pump current for a loop that is first order, with the filter reduced to R."""
    r_ohm, kvco = 10e3, 250e6
    icp = 2 * math.pi * bandwidth * DIVIDE / (kvco * r_ohm)
    return dict(icp_a=icp, kvco_hz_per_v=kvco, r_ohm=r_ohm, c1_f=1.0, c2_f=0.0, delay_s=0.0)


def balanced(ratio, crossover=2e6):
    """Type-2 loop whose crossover sits at the geometric mean of its zero and pole."""
    c2 = 2e-12
    c1 = ratio * c2
    omega = 2 * math.pi * crossover
    r_ohm = math.sqrt(1 + ratio) / (omega * c1)
    icp = 200e-6
    kvco = DIVIDE * omega ** 2 * (c1 + c2) / (icp * math.sqrt(1 + ratio))
    return dict(icp_a=icp, kvco_hz_per_v=kvco, r_ohm=r_ohm, c1_f=c1, c2_f=c2)


# Known answers

@pytest.mark.parametrize("bandwidth", [1e6, 3e6])
def test_first_order_bandwidth_is_its_crossover(bandwidth):
    loop = first_order(bandwidth)
    assert linear.bandwidth_hz(**loop) == pytest.approx(bandwidth, rel=2e-3)
    assert linear.crossover_hz(**loop) == pytest.approx(bandwidth, rel=2e-3)
    assert linear.phase_margin_deg(**loop) == pytest.approx(90.0, abs=0.2)


def test_balanced_loop_margin():
    # C1/C2 = 15 caps the margin at atan(15/8) = 61.93 degrees
    loop = balanced(15.0)
    assert linear.crossover_hz(**loop, delay_s=0.0) == pytest.approx(2e6, rel=1e-3)
    assert linear.phase_margin_deg(**loop, delay_s=0.0) == pytest.approx(
        math.degrees(math.atan(15 / 8)), abs=0.05)


def test_delay_costs_its_phase_at_crossover():
    loop = balanced(15.0)
    lost = linear.phase_margin_deg(**loop, delay_s=0.0) - linear.phase_margin_deg(**loop, delay_s=5e-9)
    assert lost == pytest.approx(360 * 2e6 * 5e-9, abs=0.05)


def test_bandwidth_of_balanced_loop_lies_above_crossover():
    loop = balanced(15.0)
    bandwidth = linear.bandwidth_hz(**loop, delay_s=0.0)
    assert 1.3 * 2e6 < bandwidth < 2.0 * 2e6


def test_doublet_factor_and_sign():
    loop = balanced(15.0)
    frequency = np.array([3e6, 1e9])
    plain = linear.open_loop(frequency, **loop)
    with_gates = linear.open_loop(frequency, **loop, alpha=0.2, tau_s=65e-9)
    s = 2j * math.pi * frequency
    expected = (1 + s * 0.8 * 65e-9) / (1 + s * 65e-9)
    assert with_gates / plain == pytest.approx(expected, rel=1e-9)
    assert abs(with_gates[1] / plain[1]) == pytest.approx(0.8, rel=1e-3)
    assert linear.phase_margin_deg(**loop, alpha=0.2, tau_s=65e-9) < linear.phase_margin_deg(**loop)


def test_bandwidth_scales_with_pump_current():
    loop = first_order(1e6)
    loop["icp_a"] *= 2
    assert linear.bandwidth_hz(**loop) == pytest.approx(2e6, rel=2e-3)


# Garbled inputs

@pytest.mark.parametrize("name, value", [
    ("r_ohm", -8.5e3), ("c1_f", 0.0), ("icp_a", float("nan")), ("c2_f", -1e-12), ("kvco_hz_per_v", "245e6"),
])
def test_bad_argument_fails(name, value):
    loop = balanced(15.0)
    loop[name] = value
    with pytest.raises(ValueError, match=name):
        linear.bandwidth_hz(**loop)


def test_alpha_of_one_fails():
    with pytest.raises(ValueError, match="alpha"):
        linear.phase_margin_deg(**balanced(15.0), alpha=1.0, tau_s=6.5e-9)


def test_loop_without_crossover_fails():
    loop = first_order(1e6)
    loop["icp_a"] *= 1e-12
    with pytest.raises(ValueError, match="does not fall"):
        linear.bandwidth_hz(**loop)
