# Tests of the bank switch stress bench
import pytest

from model import stress_bench


def extremes(index, bit, high_p, low_p, high_n, low_n, high_d, low_d, gate=0.0):
    """Figures that the deck prints for one off bit."""
    values = {"hp": high_p, "lp": low_p, "hn": high_n, "ln": low_n, "hd": high_d, "ld": low_d, "g": gate}
    return {f"c{index}_{name}{bit}": value for name, value in values.items()}


def sine_case(index, code, middle, amplitude, gate=0.0):
    """Every off bit of code with both channel nodes at middle +- amplitude, in antiphase."""
    figures = {}
    for bit in stress_bench.off_bits(code):
        figures.update(extremes(index, bit, middle + amplitude, middle - amplitude, middle + amplitude,
                                middle - amplitude, 2 * amplitude, -2 * amplitude, gate))
    return figures


# Off bits

@pytest.mark.parametrize("code, bits", [(0, [0, 1, 2, 3]), (5, [1, 3]), (10, [0, 2]), (14, [0])])
def test_off_bits(code, bits):
    assert stress_bench.off_bits(code) == bits


@pytest.mark.parametrize("code", [15, -1, 16])
def test_code_without_off_switch_fails(code):
    with pytest.raises(ValueError, match="no off switch"):
        stress_bench.off_bits(code)


# Stress of one case

def test_stress_known_answer():
    # Channel at 0.8 V +- 0.7 V with the gate at 0 V: 1.5 V gate to drain, 1.4 V across
    vgd, vds, trough, _ = stress_bench.switch_stress(sine_case(0, 0, 0.8, 0.7), 0, 0)
    assert vgd == pytest.approx(1.5)
    assert vds == pytest.approx(1.4)
    assert trough == pytest.approx(0.1)


def test_stress_takes_the_gate_voltage():
    figures = sine_case(2, 14, 0.8, 0.5, gate=0.3)
    vgd, _, _, _ = stress_bench.switch_stress(figures, 2, 14)
    assert vgd == pytest.approx(1.0)


def test_gate_above_the_channel_counts():
    # A node pulled below the gate gives the stress from the trough's side
    figures = extremes(0, 0, 0.9, -0.8, 0.4, 0.1, 0.3, -1.2, gate=0.5)
    vgd, vds, trough, _ = stress_bench.switch_stress(figures, 0, 14)
    assert vgd == pytest.approx(1.3)
    assert vds == pytest.approx(1.2)
    assert trough == pytest.approx(-0.8)


@pytest.mark.parametrize("high, low", [(1.5, 0.2), (0.2, 1.5)])
def test_either_channel_node_serves_as_drain(high, low):
    figures = extremes(0, 0, 0.8 + high, 0.8 - 0.2, 0.8 + low, 0.8 - 0.2, 0.5, -0.5)
    vgd, _, _, _ = stress_bench.switch_stress(figures, 0, 14)
    assert vgd == pytest.approx(2.3)


@pytest.mark.parametrize("first, second, bit", [(0.5, 0.7, 1), (0.7, 0.5, 0)])
def test_worst_bit_in_either_order(first, second, bit):
    figures = {}
    figures.update(extremes(0, 0, 0.9 + first, 0.9 - first, 0.9 + first, 0.9 - first, 2 * first, -2 * first))
    figures.update(extremes(0, 1, 0.9 + second, 0.9 - second, 0.9 + second, 0.9 - second, 2 * second, -2 * second))
    vgd, _, trough, worst = stress_bench.switch_stress(figures, 0, 12)
    assert worst == bit
    assert vgd == pytest.approx(1.6)
    # The trough is the lowest of every off bit, not only the worst one's
    assert trough == pytest.approx(0.2)


def test_missing_figure_fails():
    figures = sine_case(0, 0, 0.8, 0.7)
    del figures["c0_ld2"]
    with pytest.raises(RuntimeError, match="c0_ld2"):
        stress_bench.switch_stress(figures, 0, 0)


def test_garbled_extremes_fail():
    figures = extremes(0, 0, 0.1, 1.5, 1.5, 0.1, 1.4, -1.4)
    with pytest.raises(RuntimeError, match="below its minimum"):
        stress_bench.switch_stress(figures, 0, 14)


# Settled oscillation

def test_check_case_known_answer():
    figures = {"c1_f": 4.3e9, "c1_amp": 0.7, "c1_settle": 1.01, "c1_ctap": 0.85}
    assert stress_bench.check_case(figures, 1, 0, 0.9) == (4.3e9, 0.7)


@pytest.mark.parametrize("start", [None, 0.1, 1.7])
def test_case_without_a_running_tail_start_fails(start):
    figures = {"c0_f": 4.3e9, "c0_amp": 0.7, "c0_settle": 1.0}
    if start is not None:
        figures["c0_ctap"] = start
    with pytest.raises(RuntimeError, match="c0_ctap"):
        stress_bench.check_case(figures, 0, 0, 0.9)


@pytest.mark.parametrize("settle", [1.05, 0.9])
def test_unsettled_swing_fails(settle):
    figures = {"c0_f": 4.3e9, "c0_amp": 0.7, "c0_settle": settle, "c0_ctap": 0.85}
    with pytest.raises(RuntimeError, match="not settled"):
        stress_bench.check_case(figures, 0, 0, 0.9)


def test_no_oscillation_fails():
    figures = {"c0_f": 2e11, "c0_amp": 0.01, "c0_settle": 1.0, "c0_ctap": 0.85}
    with pytest.raises(RuntimeError, match="no oscillation"):
        stress_bench.check_case(figures, 0, 0, 0.9)


def test_check_case_missing_figure_fails():
    with pytest.raises(RuntimeError, match="c0_settle"):
        stress_bench.check_case({"c0_f": 4.3e9, "c0_amp": 0.7}, 0, 0, 0.9)


# Worst case over the runs

@pytest.mark.parametrize("rows, expected", [
    ([(0, 0.4, 4.4e9, 0.7, 1.5, 1.2, 0.2, 3), (0, 0.9, 4.3e9, 0.72, 1.6, 1.3, 0.2, 2)], 0.9),
    ([(0, 0.9, 4.3e9, 0.72, 1.6, 1.3, 0.2, 2), (0, 0.4, 4.4e9, 0.7, 1.5, 1.2, 0.2, 3)], 0.9),
    ([(0, 0.4, 4.4e9, 0.7, 1.2, 1.7, 0.2, 3), (0, 0.9, 4.3e9, 0.72, 1.6, 1.3, 0.2, 2)], 0.4),
])
def test_worst_case_in_either_order(rows, expected):
    assert stress_bench.worst_case(rows)[1] == expected


def test_worst_case_of_nothing_fails():
    with pytest.raises(ValueError):
        stress_bench.worst_case([])


# Deck

def test_deck_measures_only_off_bits():
    lines = "\n".join(stress_bench.case_lines(3, 14, 0.65))
    assert "alterparam bit0=0" in lines and "alterparam bit3=1" in lines
    assert "c3_hp0 max v(xvco.xbank.sw_p0)" in lines
    assert "sw_p1" not in lines and "sw_n3" not in lines
    assert "let across0 = v(xvco.xbank.sw_p0) - v(xvco.xbank.sw_n0)" in lines


def test_deck_runs_every_case():
    deck = stress_bench.stress_deck("/h.spice", "/n.spice", [(0, 0.4), (0, 1.4)])
    assert deck.count(f"\ntran {stress_bench.STEP:.6g} ") == 2
    assert "alterparam vctl_v=1.4" in deck


def test_each_case_starts_from_its_probed_tail_level():
    lines = stress_bench.case_lines(2, 0, 1.15)
    probe = lines.index("alterparam ctap_start=$&c2_ctap")
    # The probe runs at the case's own bits and control voltage, and ahead of the case's run
    assert lines.index("alterparam vctl_v=1.15") < lines.index("alterparam ctap_start=0.8") < probe
    assert probe < lines.index(f"tran {stress_bench.STEP:.6g} {stress_bench.STOP:.6g} 0 {stress_bench.STEP:.6g}")


def test_bench_without_netlist_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(RuntimeError, match="SIGNOFF_HEADER"):
        stress_bench.main([])
