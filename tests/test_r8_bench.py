# Tests of the time-step convergence figure
import math

import pytest

from model import r8_bench


def runs(fine, finer):
    return {"5ps": 3.9603e9, "2ps": 3.9647e9, "1ps": fine, "0p5ps": finer}


# Known answers

def test_known_difference():
    assert r8_bench.convergence(runs(3.9653e9, 3.9655e9)) == pytest.approx(0.2e6, rel=1e-6)


def test_factor_of_two_is_seen():
    small = r8_bench.convergence(runs(3.9653e9, 3.9655e9))
    large = r8_bench.convergence(runs(3.9651e9, 3.9655e9))
    assert large == pytest.approx(2 * small, rel=1e-6)


def test_both_orders_give_the_same_figure():
    lower = r8_bench.convergence(runs(3.9653e9, 3.9656e9))
    higher = r8_bench.convergence(runs(3.9656e9, 3.9653e9))
    assert lower == pytest.approx(0.3e6, rel=1e-6)
    assert higher == pytest.approx(lower, rel=1e-9)


def test_coarse_steps_do_not_count():
    table = runs(3.9653e9, 3.9655e9)
    table["5ps"] = 3.0e9
    assert r8_bench.convergence(table) == pytest.approx(0.2e6, rel=1e-6)


# Missing or garbled input

@pytest.mark.parametrize("label", ["1ps", "0p5ps"])
def test_missing_run_fails(label):
    table = runs(3.9653e9, 3.9655e9)
    del table[label]
    with pytest.raises(ValueError):
        r8_bench.convergence(table)


@pytest.mark.parametrize("value", [math.nan, math.inf, 0.0, -3.9e9, "3.9655e9", None])
def test_garbled_frequency_fails(value):
    with pytest.raises(ValueError):
        r8_bench.convergence(runs(3.9653e9, value))


# One session for every step

def test_deck_runs_every_step_from_the_same_start():
    deck = r8_bench.steps_deck("/h.spice", "/n.spice")
    assert deck.count("\nreset\n") == len(r8_bench.STEPS)
    for step, _ in r8_bench.STEPS:
        assert f"tran {step:.6g} 4.3e-09 0 {step:.6g}" in deck
    assert deck.count(".ic v(xvco.ctap)=") == 1


def point(index, frequency):
    return {f"f_{index}": frequency, f"amp_{index}": 0.55, f"cm_{index}": 0.72, f"gate_{index}": -0.03,
            f"grow_{index}": 1.006}


def test_frequencies_follow_the_order_of_the_steps():
    figures = {}
    for index, frequency in enumerate((3.9249e9, 3.9291e9, 3.9297e9, 3.9299e9)):
        figures.update(point(index, frequency))
    frequencies = r8_bench.frequencies_at_steps(figures)
    assert list(frequencies) == ["5ps", "2ps", "1ps", "0p5ps"]
    assert frequencies["5ps"] == 3.9249e9 and frequencies["0p5ps"] == 3.9299e9
    assert r8_bench.convergence(frequencies) == pytest.approx(0.2e6, rel=1e-6)


def test_missing_step_in_the_log_fails():
    figures = {}
    for index in range(3):
        figures.update(point(index, 3.93e9))
    with pytest.raises(RuntimeError, match="f_3"):
        r8_bench.frequencies_at_steps(figures)
