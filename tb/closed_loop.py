"""Build and run the logic's cocotb benches"""

import json
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
TOP = "yc_logic"
TIMESCALE = ("1ps", "1ps")
SEED = 1


def sources():
    """The package first, then every other module of rtl/."""
    package = RTL / "yc_pkg.sv"
    others = sorted(path for path in RTL.glob("*.sv") if path != package)
    if not package.exists() or not others:
        raise FileNotFoundError(f"no SystemVerilog sources in {RTL}")
    return [package] + others


def runner(build_dir):
    from cocotb_tools.runner import get_runner

    # The simulator's Python takes its path from ours, so the work tree must be on it by name.
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    simulator = get_runner("icarus")
    simulator.build(sources=sources(), hdl_toplevel=TOP, build_dir=build_dir, timescale=TIMESCALE,
                    always=True, log_file=Path(build_dir) / "build.log")
    return simulator


def run(build_dir, module, environment, results_name, test_filter=None):
    """Run one cocotb module and return its results file."""
    build_dir = Path(build_dir).resolve()
    build_dir.mkdir(parents=True, exist_ok=True)
    simulator = runner(build_dir)
    results = build_dir / results_name
    simulator.test(test_module=module, hdl_toplevel=TOP, build_dir=build_dir, test_dir=build_dir,
                   extra_env=environment, results_xml=str(results), timescale=TIMESCALE,
                   test_filter=test_filter, seed=SEED, log_file=build_dir / f"{Path(results_name).stem}.log")
    return results


def read_results(path):
    """(test name, passed) for every test case of a cocotb results file."""
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"no results file {path}")
    cases = []
    for case in ElementTree.parse(path).getroot().iter("testcase"):
        failed = case.find("failure") is not None or case.find("error") is not None
        cases.append((case.get("name"), not failed))
    if not cases:
        raise ValueError(f"no test cases in {path}")
    return cases


def cold_start(parameters_path, f_ref, temperature, result_path, build_dir):
    """Reset, search, trim and lock on the loop model, with the result written as JSON."""
    environment = {
        "YC_PARAMETERS": str(Path(parameters_path).resolve()),
        "YC_F_REF": repr(float(f_ref)),
        "YC_TEMPERATURE": repr(float(temperature)),
        "YC_RESULT": str(Path(result_path).resolve()),
    }
    Path(result_path).unlink(missing_ok=True)
    results = run(build_dir, "tb.cold_start_case", environment, "cold_start.xml")
    cases = read_results(results)
    if not all(passed for _, passed in cases):
        raise RuntimeError(f"cold start failed to run, see {results}")
    result = json.loads(Path(result_path).read_text())
    for key in ("lock_time_us", "band", "trim", "cal_fail"):
        if key not in result:
            raise ValueError(f"cold start result {result_path} has no {key}")
    return result
