# Tests of the gate settling bench
import pytest

from model import t1_bench


def test_step_ratio_known_answer():
    # 4.8 of 5 MHz after 10 ns
    assert t1_bench.step_ratio(4.000e9, 3.9952e9, 3.995e9) == pytest.approx(0.96)


def test_step_ratio_overshoot_and_sign():
    assert t1_bench.step_ratio(4.0e9, 4.0055e9, 4.005e9) == pytest.approx(1.1)
    # An early move the wrong way gives a negative ratio
    assert t1_bench.step_ratio(4.0e9, 4.001e9, 3.995e9) == pytest.approx(-0.2)


def test_step_ratio_without_a_change_fails():
    with pytest.raises(ValueError, match="only"):
        t1_bench.step_ratio(4.0e9, 4.0e9, 4.0e9 + 10e3)


@pytest.mark.parametrize("ratios, worst", [
    ({0.7: 0.99, 1.2: 0.95}, (1.2, 0.95)),
    ({0.7: 0.95, 1.2: 0.99}, (0.7, 0.95)),
])
def test_worst_ratio_in_either_order(ratios, worst):
    assert t1_bench.worst_ratio(ratios) == worst


def test_worst_ratio_of_nothing_fails():
    with pytest.raises(ValueError):
        t1_bench.worst_ratio({})


def test_deck_steps_once_and_reads_three_windows():
    deck = t1_bench.step_deck("/h.spice", "/n.spice", 0.7)
    assert "pwl(0 0.7 4.000000e-08 0.7 4.010000e-08 0.72)" in deck
    for name in ("base", "early", "late"):
        assert f"print f_{name}" in deck
