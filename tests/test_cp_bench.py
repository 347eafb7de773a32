"""Pump bench's mismatch and trim step measures"""

from pathlib import Path

import pytest

from deck_run import printed_figures

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "tb_cp.sp"
UNIT = 12.5e-6

# Ideal pumps: 16 units plus the code, with the mismatch falling from +2.5% at 0.45 V to -0.5% at 1.35 V
STAND_IN = """\
vsup vdd 0 1.8
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vout out 0 0.9
vam1 out o1 0
vam2 out o2 0
.func code() {{(v(t0) + 2*v(t1) + 4*v(t2) - 8*v(t3)) / v(vdd)}}
.func units() {{16 + code() + {extra}*u(code() - 0.5)}}
.func mismatch() {{2.5 - 3*(v(out) - 0.45)/0.9}}
bup 0 o1 i = {unit}*units()*(1 + mismatch()/200)
bdn o2 0 i = {unit}*(16 + code())*(1 - mismatch()/200)
"""


def control():
    """The bench's options and control section."""
    text = DECK.read_text()
    start, end = text.find(".control"), text.find(".endc")
    if start < 0 or end < start:
        raise ValueError(f"{DECK} has no control section")
    options = [line for line in text.splitlines() if line.startswith(".options")]
    return options, text[start:end + len(".endc")]


def run(folder, extra):
    """Figures that the bench's control section prints on the stand-in pumps."""
    options, section = control()
    lines = ["* pump measures on ideal pumps", STAND_IN.format(unit=UNIT, extra=extra)]
    lines += options + [section, ".end", ""]
    figures = printed_figures(folder, "pump.sp", lines, ["cp_mismatch_pct", "cp_trim_dnl_lsb"])
    return {name: float(value) for name, value in figures.items()}


def test_ideal_pumps(tmp_path):
    print("running the pump measures on ideal pumps")
    figures = run(tmp_path, 0)
    assert figures["cp_mismatch_pct"] == pytest.approx(2.5, abs=1e-3)
    assert figures["cp_trim_dnl_lsb"] == pytest.approx(0, abs=1e-4)
    assert figures["i_up_p0_ua"] == pytest.approx(200 * 1.005, abs=1e-3)
    assert figures["i_dn_p0_ua"] == pytest.approx(200 * 0.995, abs=1e-3)
    assert figures["i_up_m8_ua"] == pytest.approx(100 * 1.005, abs=1e-3)
    assert figures["i_dn_p7_ua"] == pytest.approx(287.5 * 0.995, abs=1e-3)


def test_wide_step(tmp_path):
    print("running the pump measures with a 1.25 LSB step from code 0 to +1")
    figures = run(tmp_path, 0.25)
    mean = (15 + 0.25) / 15
    assert figures["cp_trim_dnl_lsb"] == pytest.approx(1.25 / mean - 1, abs=1e-4)
    assert figures["i_up_p1_ua"] == pytest.approx(12.5 * 17.25 * 1.005, abs=1e-3)


def test_garbled_deck(tmp_path, monkeypatch):
    print("checking that a bench without its figures fails")
    monkeypatch.setattr(__import__(__name__), "control", lambda: ([], ".control\necho nothing\n.endc"))
    with pytest.raises(RuntimeError):
        run(tmp_path, 0)
