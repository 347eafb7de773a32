# Tests of the logic bench's stand-in loop
import pytest

from loop_fixture import synthetic
from tb import standin


def test_curve_takes_the_model_figures():
    # Code 8 at 4.0 GHz on 0.9 V, 40 MHz steps, -250 MHz/V, 200 uA and 12.5 uA a trim step
    curve = standin.curve_from(synthetic())
    assert curve.vp == pytest.approx(0.9)
    assert curve.top == pytest.approx(4.32e9)
    assert curve.step == pytest.approx(40e6)
    assert curve.gain == pytest.approx(250e6, rel=1e-3)
    assert curve.icp == pytest.approx(200e-6)
    assert curve.trim_step == pytest.approx(12.5e-6)
    assert (curve.resistance, curve.c1, curve.c2) == pytest.approx((8.5e3, 45e-12, 1.9e-12))
    assert curve.hi == (1.3, 1.285) and curve.lo == (0.5, 0.515)
    assert (curve.level_low, curve.level_high) == pytest.approx((0.8, 1.05))
    assert curve.frequency(8, 1.0) == pytest.approx(4.0e9 - 25e6, rel=1e-4)


def test_curve_takes_the_charge_slope():
    # Twice the DC current's slope at lock doubles the current and its trim step
    curve = standin.curve_from(synthetic(charge_gain=2.0))
    assert curve.icp == pytest.approx(400e-6)
    assert curve.trim_step == pytest.approx(25e-6)


def test_hi_and_lo_keep_their_hysteresis():
    loop = standin.StandInLoop(standin.curve_from(synthetic()))
    for vctl, hi in ((1.295, False), (1.31, True), (1.29, True), (1.28, False)):
        loop.vctl = vctl
        loop.update_comparators()
        assert loop.hi is hi
    for vctl, lo in ((0.505, False), (0.49, True), (0.51, True), (0.52, False)):
        loop.vctl = vctl
        loop.update_comparators()
        assert loop.lo is lo


def test_cases_give_every_corner():
    assert list(standin.CURVES) == ["tt", "ss", "ff"]
    for corner in standin.CURVES:
        assert 30e6 < standin.CURVES[corner].step < 50e6
    with pytest.raises(KeyError):
        standin.CURVES["unknown"]


def test_missing_case_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(standin, "CASES", tmp_path)
    standin.case_curve.cache_clear()
    try:
        with pytest.raises(FileNotFoundError, match="model's cases"):
            standin.case_curve("tt")
    finally:
        standin.case_curve.cache_clear()
