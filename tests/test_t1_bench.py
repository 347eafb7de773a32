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
        assert f"let f_{name} = {t1_bench.RISES - 1}/{name}_span" in deck
    # Each frequency comes from one trig-to-targ span, never from two absolute crossing times
    assert " when " not in deck


def test_window_lines_resolve_a_small_change_late_in_a_run(tmp_path):
    # Two sines 20 kHz apart, read 339 ns into the run, where one crossing time keeps only 0.1 ps
    from model import spicerun
    freqs = (3.7e9, 3.7e9 + 20e3)
    lines = ["* known frequencies"]
    for index, f in enumerate(freqs):
        lines += [f"vp{index} p{index} 0 sin(0 0.5 {f:.9e})", f"vn{index} n{index} 0 sin(0 -0.5 {f:.9e})",
                  f"b{index} d{index} 0 v=v(p{index})-v(n{index})"]
    lines += [".control", "set numdgt=12", "tran 2.5e-12 342e-9 0 2.5e-12"]
    for index in range(2):
        lines += [line.replace("tank_d", f"d{index}").replace("f_late", f"f_late{index}")
                  .replace("late_span", f"late{index}_span") for line in t1_bench.window_lines({"late": 339e-9})]
    lines += ["quit", ".endc", ".end"]
    log = spicerun.run("\n".join(lines), tmp_path, "windows")
    figures = spicerun.measures(log, required=["f_late0", "f_late1"])
    assert figures["f_late0"] == pytest.approx(freqs[0], abs=3e3)
    assert figures["f_late1"] - figures["f_late0"] == pytest.approx(20e3, abs=5e3)
