# Synthesis check of the start-up logic

import re
import subprocess

from tb import closed_loop

LATCH = re.compile(r"\$_?(DLATCH|SR|DLATCHSR)\w*|\$(dlatch|sr|adlatch)\b", re.IGNORECASE)


def synthesise(tmp_path, sources):
    log = tmp_path / "yosys.log"
    script = f"read_slang {' '.join(str(path) for path in sources)}; synth -top yc_logic; check -assert; stat"
    subprocess.run(["yosys", "-q", "-l", str(log), "-p", script], check=True)
    return log.read_text()


def test_logic_synthesises_without_latches(tmp_path):
    text = synthesise(tmp_path, closed_loop.sources())
    assert "=== yc_logic ===" in text
    assert re.search(r"\$_DFF\w*", text), "no flip-flops in the synthesised logic"
    assert not LATCH.search(text.split("Printing statistics")[-1])


def test_latch_pattern_sees_a_latch(tmp_path):
    source = tmp_path / "yc_latch.sv"
    source.write_text("module yc_logic (input logic en, input logic d, output logic q);\n"
                      "  always_latch if (en) q = d;\nendmodule\n")
    text = synthesise(tmp_path, [source])
    assert LATCH.search(text.split("Printing statistics")[-1])
