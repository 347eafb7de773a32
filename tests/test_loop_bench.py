# Loop bench measurement tests

import numpy as np
import pytest

from model import loop_bench

PERIOD = 8e-9


def edges(errors):
    """Reference edges every period, and feedback edges off by the given errors."""
    reference = PERIOD * (3 + np.arange(len(errors)))
    return reference, reference + np.asarray(errors)


def decaying(last):
    """A 300 ps step that settles to the given last 16 errors."""
    start = [-300e-12, -150e-12, 80e-12, 40e-12]
    return np.array(start + list(last))


def test_worst_of_last_cycles_is_taken():
    last = [2e-12] * 15 + [7e-12]
    errors, worst = loop_bench.settled_errors(*edges(decaying(last)))
    assert worst == pytest.approx(7e-12, abs=1e-15)
    assert errors[0] == pytest.approx(-300e-12, abs=1e-15)


def test_worst_in_either_order_and_sign():
    first = [-9e-12] + [3e-12] * 15
    final = [3e-12] * 15 + [-9e-12]
    for last in (first, final):
        _, worst = loop_bench.settled_errors(*edges(decaying(last)))
        assert worst == pytest.approx(9e-12, abs=1e-15)


def test_earlier_cycles_do_not_count():
    _, worst = loop_bench.settled_errors(*edges(decaying([1e-12] * 16)))
    assert worst == pytest.approx(1e-12, abs=1e-15)


def test_doubled_error_reads_double():
    _, single = loop_bench.settled_errors(*edges(decaying([5e-12] * 16)))
    _, double = loop_bench.settled_errors(*edges(decaying([10e-12] * 16)))
    assert double == pytest.approx(2 * single, rel=1e-9)


def test_start_with_the_wrong_sign_fails():
    errors = decaying([1e-12] * 16)
    errors[0] = 300e-12
    with pytest.raises(ValueError):
        loop_bench.settled_errors(*edges(errors))


def test_too_few_edges_fail():
    with pytest.raises(ValueError):
        loop_bench.settled_errors(*edges(decaying([1e-12] * 5)))


def test_missing_edges_fail():
    with pytest.raises(ValueError):
        loop_bench.settled_errors(np.array([]), np.array([1e-9]))


def test_supply_power_sign():
    assert loop_bench.supply_power(-8.8e-3, 1.8) == pytest.approx(15.84e-3)
    with pytest.raises(ValueError):
        loop_bench.supply_power(8.8e-3, 1.8)
