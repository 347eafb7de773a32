"""R7 offset bench's zero crossing and switch on-time measures"""

from pathlib import Path

import pytest

from deck_run import printed_figures

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "r7_offset.sp"

# Ideal edges: the charge a cycle crosses zero at a port skew of {zero} ps, and the source's out switch
# stays on {extra} ps longer than the sink's at zero skew, one ps less for every ps of skew
STAND_IN = """\
.param vdd=1.8 skew=0 vlock=0.9
vsup vdd 0 {{vdd}}
vref ref 0 pulse(0 {{vdd}} 2n 50p 50p 3.8n 8n)
vfb fb 0 pulse(0 {{vdd}} {{2n+skew}} 50p 50p 3.8n 8n)
vam net 0 0
bq 0 net i={{0.2e-15 * 4 * (skew - {zero}p) / 1e-12 / 32e-9}}
.subckt gates
vgu gu 0 pulse(1.8 0 74.3n 20p 20p {{300p + {extra}p - skew}} 8n)
vgd gd 0 pulse(0 {sink_high} 74.3n 20p 20p 300p 8n)
.ends
xcp gates
"""


def control():
    """The bench's analysis lines and control section."""
    text = DECK.read_text()
    start, end = text.find(".control"), text.find(".endc")
    if start < 0 or end < start:
        raise ValueError(f"{DECK} has no control section")
    analysis = [line for line in text.splitlines() if line.startswith((".options", ".tran"))]
    return "\n".join(analysis + [text[start:end + len(".endc")]])


def run(folder, zero, extra, sink_high=1.8):
    """Figures that the bench's control section prints on the stand-in edges, a list a name."""
    lines = ["* r7 measures on ideal edges", STAND_IN.format(zero=zero, extra=extra, sink_high=sink_high)]
    lines += [control(), ".end", ""]
    printed_figures(folder, "r7.sp", lines, ["offset_ps", "switch_on_skew_ps"])
    figures = {}
    for line in (folder / "r7.log").read_text().splitlines():
        name, _, value = line.partition(" = ")
        if name in ("offset_ps", "switch_on_skew_ps"):
            figures.setdefault(name, []).append(float(value))
    return figures


@pytest.fixture(autouse=True)
def keep_log(monkeypatch):
    """Keep ngspice's printed lines in r7.log beside the deck."""
    import deck_run
    real = deck_run.subprocess.run

    def logged(command, cwd, **options):
        result = real(command, cwd=cwd, **options)
        (Path(cwd) / "r7.log").write_text(result.stdout)
        return result
    monkeypatch.setattr(deck_run.subprocess, "run", logged)


def test_source_on_longer(tmp_path):
    print("running the r7 measures with the source on 7 ps longer and the zero at +4 ps")
    figures = run(tmp_path, 4, 7)
    assert figures["offset_ps"] == pytest.approx([4, 4, 4], abs=0.05)
    assert figures["switch_on_skew_ps"] == pytest.approx([7, 7, 7], abs=0.05)


def test_sink_on_longer(tmp_path):
    print("running the r7 measures with the sink on 6 ps longer and the zero at -9 ps")
    figures = run(tmp_path, -9, -6)
    assert figures["offset_ps"] == pytest.approx([-9, -9, -9], abs=0.05)
    assert figures["switch_on_skew_ps"] == pytest.approx([-6, -6, -6], abs=0.05)


def test_sink_gate_never_switches(tmp_path):
    print("checking that a sink gate that never crosses half the supply gives no on-time figure")
    with pytest.raises((RuntimeError, ValueError)):
        run(tmp_path, 4, 7, sink_high=0.5)
