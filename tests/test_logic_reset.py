# Reset test of the start-up logic

import shutil

from model import logic_bench
from tb import closed_loop


def copy_design(tmp_path):
    design = []
    for path in closed_loop.sources():
        design.append(tmp_path / path.name)
        shutil.copyfile(path, design[-1])
    return design


def test_reset_test_passes_on_the_design(tmp_path):
    log = logic_bench.run_reset_test(tmp_path, copy_design(tmp_path))
    assert logic_bench.unknown_outputs(log) == 0


def test_reset_test_sees_an_output_left_out_of_reset(tmp_path):
    design = copy_design(tmp_path)
    top = next(path for path in design if path.name == "yc_logic.sv")
    text = top.read_text()
    assert text.count("icp_trim <= '0;") == 1
    top.write_text(text.replace("icp_trim <= '0;", ""))
    log = logic_bench.run_reset_test(tmp_path, design)
    assert logic_bench.unknown_outputs(log) == 4
