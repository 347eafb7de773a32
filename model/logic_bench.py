"""Logic bench"""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

from model import spicerun
from tb import closed_loop, plant

ROOT = Path(__file__).resolve().parent.parent
RESET_TOP = "yc_reset_test"
RESET_BENCH = ROOT / "tb" / "yc_reset_test.sv"
CASES_MODULE = "tb.logic_cases"
UNKNOWN = re.compile(r"^unknown_outputs\s*=\s*(\d+)\s*$", re.MULTILINE)
VERDICT = re.compile(r"^reset test: (PASS|FAIL)\s*$", re.MULTILINE)


def unknown_outputs(text):
    """Output bits that the reset test saw unknown, from its printed log."""
    counts = UNKNOWN.findall(text)
    verdicts = VERDICT.findall(text)
    if len(counts) != 1 or len(verdicts) != 1:
        raise ValueError("the reset test log needs exactly one unknown_outputs line and one verdict")
    count = int(counts[0])
    if (count == 0) != (verdicts[0] == "PASS"):
        raise ValueError(f"the reset test says {verdicts[0]} with {count} unknown outputs")
    return count


def read_checks(path):
    """Check records (case, check, passed, detail) that the cocotb cases appended, one JSON object a line."""
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"no check records in {path}")
    records = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            record = json.loads(line)
        except json.JSONDecodeError as error:
            raise ValueError(f"{path}:{number}: not a check record ({error})") from None
        if not isinstance(record, dict) or not isinstance(record.get("passed"), bool) \
                or not record.get("case") or not record.get("check"):
            raise ValueError(f"{path}:{number}: a check record needs case, check and a true or false passed")
        records.append(record)
    if not records:
        raise ValueError(f"{path} holds no check records")
    return records


def misses(records, cases):
    """Failed checks, and one more for each case that failed outside its checks or recorded none."""
    failed = [f"{record['case']}: {record['check']} ({record.get('detail', '')})"
              for record in records if not record["passed"]]
    failed_cases = [name for name, passed in cases if not passed]
    explained = {record["case"] for record in records if not record["passed"]}
    checked = {record["case"] for record in records}
    unexplained = max(len(failed_cases) - len(explained), len(cases) - len(checked), 0)
    failed += [f"a case failed outside its checks or recorded none (failed: {', '.join(failed_cases)})"] * unexplained
    return failed


def run_reset_test(folder, design=None):
    """Compile and run the Icarus reset test on the design's sources (rtl/ by default), and return its log."""
    design = closed_loop.sources() if design is None else design
    sources = [str(path) for path in design] + [str(RESET_BENCH)]
    image = folder / "reset_test.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", RESET_TOP] + sources,
                   check=True, cwd=folder)
    result = subprocess.run(["vvp", "-n", str(image)], check=True, cwd=folder, capture_output=True, text=True)
    (folder / "reset_test.log").write_text(result.stdout + result.stderr)
    return result.stdout


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic_bench")).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # Reset test in Icarus
    print("logic: reset test in Icarus", flush=True)
    unknown = unknown_outputs(run_reset_test(folder))
    print(f"logic: {unknown} output bits unknown after reset", flush=True)

    # Self-checking cases around the loop
    print(f"logic: cocotb cases, the corner cases on the {plant.source()}", flush=True)
    for corner, source in plant.case_sources().items():
        print(f"logic: the {corner} case was {source}", flush=True)
    checks = folder / "checks.jsonl"
    checks.unlink(missing_ok=True)
    results = closed_loop.run(folder / "cocotb", CASES_MODULE, {"YC_CHECKS": str(checks)}, "logic_cases.xml")
    cases = closed_loop.read_results(results)
    records = read_checks(checks)
    failed = misses(records, cases)
    print(f"logic: {len(cases)} cases, {len(records)} checks", flush=True)
    for line in failed:
        print(f"logic: miss {line}", flush=True)

    print(f"failures = {len(failed)}")
    print(f"unknown_outputs = {unknown}")
    spicerun.print_cpu(ngspice=False)
    return 0


if __name__ == "__main__":
    sys.exit(main())
