# Tests of the gate settling bench
import numpy as np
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


def test_deck_steps_once_from_the_probed_tail_level():
    deck = t1_bench.step_deck("/h.spice", "/n.spice", 0.7, "wave.txt")
    assert "pwl(0 0.7 4.000000e-08 0.7 4.010000e-08 0.72)" in deck
    assert ".ic v(xvco.ctap)={ctap_start}" in deck
    assert deck.count("\nreset\n") == 2
    # The probe sets the start of the stepped run
    assert deck.index("alterparam ctap_start=$&ctap_run") < deck.index("tran 5e-12")
    assert "wrdata wave.txt v(tank_d)" in deck


def test_oscillator_lines_without_the_tail_start_fail(monkeypatch):
    monkeypatch.setattr(t1_bench.vco_bench, "oscillator_lines", lambda *arguments: ["* no start"])
    with pytest.raises(RuntimeError, match="tail node"):
        t1_bench.started_lines("/h.spice", "/n.spice")


def test_windows_sit_before_and_after_the_step():
    windows = t1_bench.windows(40e-9)
    assert windows["base"] == pytest.approx(37e-9)
    assert windows["early"] == pytest.approx(49e-9)
    assert windows["late"] == pytest.approx(339e-9)


# Tail start

def test_start_known_answer():
    assert t1_bench.check_start({"ctap_run": 0.725}, "ctap_run") == 0.725


@pytest.mark.parametrize("figures", [{}, {"ctap_run": 0.0}, {"ctap_run": 1.8}, {"other": 0.7}])
def test_start_missing_or_off_fails(figures):
    with pytest.raises(RuntimeError, match="ctap_run"):
        t1_bench.check_start(figures, "ctap_run")


# Crossings

def sampled(frequencies, stop, start=0.0, steps=(4.1e-12, 5e-12, 4.6e-12), harmonic=0.05):
    """Time and the sum of sines with a third harmonic, sampled on an uneven grid."""
    time = [start]
    while time[-1] < stop:
        time.append(time[-1] + steps[len(time) % len(steps)])
    time = np.array(time)
    value = np.zeros_like(time)
    for frequency in frequencies:
        phase = 2 * np.pi * frequency * time + 0.3
        value += np.sin(phase) + harmonic * np.sin(3 * phase)
    return time, value


def test_window_frequency_known_answer():
    time, value = sampled([3.9e9], 40e-9, start=30e-9)
    assert t1_bench.window_frequency(time, value, 35e-9) == pytest.approx(3.9e9, abs=1e3)


def test_window_frequency_resolves_a_small_change_late_in_a_run():
    slow = sampled([3.7e9], 342e-9, start=336e-9)
    fast = sampled([3.7e9 + 20e3], 342e-9, start=336e-9)
    difference = t1_bench.window_frequency(*fast, 339e-9) - t1_bench.window_frequency(*slow, 339e-9)
    assert difference == pytest.approx(20e3, abs=2e3)


def test_crossings_rise_after_the_start():
    time, value = sampled([4e9], 5e-9)
    crossings = t1_bench.rising_crossings(time, value, 1e-9, 3)
    # sin(x + 0.3) + 0.05 sin(3x + 0.9) rises through zero just before x = 2 pi k - 0.3
    assert crossings[0] > 1e-9
    assert np.diff(crossings) == pytest.approx([250e-12, 250e-12], abs=1e-15)
    falling = t1_bench.rising_crossings(time, -value, 1e-9, 3)
    assert abs(falling[0] - crossings[0]) == pytest.approx(125e-12, abs=2e-12)


def test_too_few_crossings_fail():
    time, value = sampled([4e9], 3e-9)
    with pytest.raises(RuntimeError, match="only"):
        t1_bench.window_frequency(time, value, 1e-9)


# Wave file

def test_read_wave_known_answer(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(tank_d)\n0 -1\n1e-12 -0.5\n2e-12 0.5\n3e-12 1\n")
    time, value = t1_bench.read_wave(path)
    assert list(time) == [0, 1e-12, 2e-12, 3e-12] and list(value) == [-1, -0.5, 0.5, 1]


@pytest.mark.parametrize("text, match", [
    (None, "no such file"),
    ("", "columns none"),
    ("time v(tank_p)\n0 1\n1 2\n2 3\n3 4\n", "columns"),
    ("time v(tank_d)\n0 1\n1 2\n", "rows"),
    ("time v(tank_d)\n0 1\n1 x\n2 3\n3 4\n", "wave"),
    ("time v(tank_d)\n0 1\n2 2\n1 3\n3 4\n", "does not rise"),
])
def test_missing_or_garbled_wave_fails(tmp_path, text, match):
    path = tmp_path / "wave.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(RuntimeError, match=match):
        t1_bench.read_wave(path)


def test_wave_from_ngspice_resolves_a_small_change(tmp_path):
    # Two sines 20 kHz apart, written by ngspice at the bench's step and read 339 ns into the run
    from model import spicerun
    freqs = (3.7e9, 3.7e9 + 20e3)
    lines = ["* known frequencies"]
    for index, f in enumerate(freqs):
        lines += [f"vp{index} p{index} 0 sin(0 0.5 {f:.9e})", f"vn{index} n{index} 0 sin(0 -0.5 {f:.9e})",
                  f"b{index} tank_d{index} 0 v=v(p{index})-v(n{index})"]
    lines += [".control", "set numdgt=12", f"tran {t1_bench.TIME_STEP:g} 342e-9 0 {t1_bench.TIME_STEP:g}",
              "set wr_singlescale", "set wr_vecnames"]
    lines += [f"wrdata wave{index}.txt v(tank_d{index})" for index in range(2)]
    lines += ["quit", ".endc", ".end"]
    spicerun.run("\n".join(lines), tmp_path, "windows")
    figures = []
    for index in range(2):
        path = tmp_path / f"wave{index}.txt"
        path.write_text(path.read_text().replace(f"v(tank_d{index})", "v(tank_d)", 1))
        figures.append(t1_bench.window_frequency(*t1_bench.read_wave(path), 339e-9))
    assert figures[0] == pytest.approx(freqs[0], abs=1e3)
    assert figures[1] - figures[0] == pytest.approx(20e3, abs=2e3)
