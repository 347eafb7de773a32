"""OpenROAD flow of the start-up logic"""

import math
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

from model import spicerun

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "yc_logic.sdc"
WORK = ROOT / "build" / "flow"
STAGES = ("synth", "floorplan", "place", "cts", "route", "finish")
CORNERS = ("slow", "fast")
DERATE = (0.95, 1.05)
FLOW_TIMEOUT = 1500
STA_TIMEOUT = 600

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
WORST_SLACK = re.compile(rf"^worst slack (max|min) ({NUMBER})$", re.MULTILINE)
PATH_TYPE = re.compile(r"^Path Type: (max|min)$", re.MULTILINE)
PATH_SLACK = re.compile(rf"^\s*({NUMBER})\s+slack \((MET|VIOLATED)\)$", re.MULTILINE)
ROUTE_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?$", re.MULTILINE)
DRC_ENTRY = re.compile(r"^\s*violation type:", re.MULTILINE)
SECTION = re.compile(r"^yc: (.+)$", re.MULTILINE)

# Sections of each corner's report, in the order the Tcl prints them
SECTIONS = ("setup", "hold", "s1 setup", "s1 hold", "check_setup", "end")

STA_SCRIPT = """\
read_liberty {liberty}
read_verilog {netlist}
link_design yc_logic
set ::clock_tree_built 1
read_sdc {sdc}
set_timing_derate -early {early}
set_timing_derate -late {late}
read_spef {spef}

puts "yc: setup"
report_worst_slack -max -digits 4
puts "yc: hold"
report_worst_slack -min -digits 4

# Falling-edge feedback count into its ref/2 synchroniser
puts "yc: s1 setup"
report_checks -from [get_clocks fb_clk] -to [get_clocks ref_half] -path_delay max -digits 4
puts "yc: s1 hold"
report_checks -from [get_clocks fb_clk] -to [get_clocks ref_half] -path_delay min -digits 4

puts "yc: check_setup"
check_setup -verbose
puts "yc: end"

report_checks -path_delay max -digits 4 -format full_clock_expanded
report_checks -path_delay min -digits 4 -format full_clock_expanded
report_clock_latency -include_internal_latency -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
exit
"""


class FlowError(Exception):
    """A step that failed, or a report that could not be read"""


def sections(text):
    """Split a corner's report at its 'yc: NAME' lines, and check that every section is there once, in order."""
    marks = list(SECTION.finditer(text))
    names = [mark.group(1).strip() for mark in marks]
    if tuple(names) != SECTIONS:
        raise FlowError(f"the report's sections are {names}, not {list(SECTIONS)}")
    found = {}
    for mark, following in zip(marks, marks[1:]):
        found[mark.group(1).strip()] = text[mark.end():following.start()]
    return found


def worst_slack(text, kind):
    """Slack of one 'report_worst_slack' output (kind max or min)."""
    lines = WORST_SLACK.findall(text)
    if len(lines) != 1 or lines[0][0] != kind:
        raise FlowError(f"expected exactly one 'worst slack {kind}' line, found {len(lines)}")
    value = float(lines[0][1])
    if not math.isfinite(value):
        raise FlowError(f"worst {kind} slack is not a number")
    return value


def path_slack(text, kind):
    """Slack of the single path in one 'report_checks' output, with its MET or VIOLATED word checked against the sign."""
    types = PATH_TYPE.findall(text)
    slacks = PATH_SLACK.findall(text)
    if len(types) != 1 or len(slacks) != 1:
        raise FlowError(f"expected one {kind} path with one slack line, found {len(types)} paths "
                        f"and {len(slacks)} slack lines")
    if types[0] != kind:
        raise FlowError(f"expected a {kind} path, found a {types[0]} path")
    value = float(slacks[0][0])
    if (value >= 0) != (slacks[0][1] == "MET"):
        raise FlowError(f"slack {value} is marked {slacks[0][1]}")
    return value


def setup_warnings(text):
    """Warnings of check_setup: unclocked registers, unconstrained endpoints, loops and the like."""
    return [line.strip() for line in text.splitlines() if line.strip()]


def corner_figures(text):
    """Setup, hold and S1 slacks of one corner's report."""
    parts = sections(text)
    warnings = setup_warnings(parts["check_setup"])
    if warnings:
        raise FlowError("check_setup is not clean: " + "; ".join(warnings[:5]))
    return {
        "setup": worst_slack(parts["setup"], "max"),
        "hold": worst_slack(parts["hold"], "min"),
        "s1_setup": path_slack(parts["s1 setup"], "max"),
        "s1_hold": path_slack(parts["s1 hold"], "min"),
    }


def worst_of(corners):
    """Worst setup, hold and S1 margin over the corners (each a dict from corner_figures)."""
    if not corners:
        raise FlowError("no corner was timed")
    return {
        "setup": min(figures["setup"] for figures in corners.values()),
        "hold": min(figures["hold"] for figures in corners.values()),
        "s1": min(min(figures["s1_setup"], figures["s1_hold"]) for figures in corners.values()),
    }


def route_violations(log, drc_report):
    """Violations left by detailed routing: the log's last count, which the DRC report must agree with."""
    counts = ROUTE_COUNT.findall(log)
    if not counts:
        raise FlowError("the routing log has no violation count")
    count = int(counts[-1])
    if drc_report is None:
        raise FlowError("the routing DRC report is missing")
    entries = len(DRC_ENTRY.findall(drc_report))
    if entries != count:
        raise FlowError(f"the routing log counts {count} violations and its DRC report lists {entries}")
    return count


def flow_variables(names):
    """Values of the flow's make variables, read through its print- targets."""
    command = [make_program(), "-s", "-f", str(flow_home() / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={WORK}"] + [f"print-{name}" for name in names]
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
    except subprocess.TimeoutExpired:
        raise FlowError("make did not print the flow's variables within 120 s") from None
    if result.returncode != 0:
        raise FlowError(f"make could not print the flow's variables: {result.stderr.strip()[-500:]}")
    values = {}
    for line in result.stdout.splitlines():
        name, colon, value = line.partition(": ")
        if colon and name in names:
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowError(f"the flow does not set {', '.join(missing)}")
    return values


def flow_home():
    """ORFS's flow folder, from FLOW_HOME."""
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise FlowError("FLOW_HOME is not set, so the OpenROAD flow cannot run")
    home = Path(home)
    if not (home / "Makefile").is_file():
        raise FlowError(f"FLOW_HOME ({home}) holds no Makefile of OpenROAD-flow-scripts")
    return home


def make_program():
    """The make program, which must be installed."""
    program = shutil.which("make")
    if program is None:
        raise FlowError("make is not installed")
    return program


def run_stage(stage, log, timeout):
    """Run one stage of the flow, its output appended to the log, and fail on an error or a time-out."""
    command = [make_program(), "-f", str(flow_home() / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={WORK}", stage]
    with open(log, "a") as output:
        process = subprocess.Popen(command, cwd=ROOT, stdout=output, stderr=subprocess.STDOUT,
                                   start_new_session=True)
        try:
            code = process.wait(timeout=max(timeout, 1))
        except subprocess.TimeoutExpired:
            # Stop make and the tools it started, which share its new session
            os.killpg(process.pid, signal.SIGTERM)
            process.wait()
            raise FlowError(f"stage {stage} ran past the flow's {FLOW_TIMEOUT} s (log {log})") from None
    if code != 0:
        raise FlowError(f"stage {stage} failed with exit code {code} (log {log})")


def time_corner(corner, liberty, results, folder):
    """Time the routed netlist with its SPEF at one corner in OpenSTA, and return the report's figures."""
    netlist = results / "6_final.v"
    spef = results / "6_final.spef"
    for path in (Path(liberty), netlist, spef):
        if not path.is_file():
            raise FlowError(f"{path} is missing")
    folder = Path(folder).resolve()
    script = folder / f"sta_{corner}.tcl"
    script.write_text(STA_SCRIPT.format(liberty=liberty, netlist=netlist, sdc=SDC, spef=spef,
                                        early=DERATE[0], late=DERATE[1]))
    program = shutil.which("sta")
    if program is None:
        raise FlowError("OpenSTA (sta) is not installed")
    try:
        result = subprocess.run([program, "-no_init", "-no_splash", "-exit", str(script)], cwd=folder,
                                capture_output=True, text=True, timeout=STA_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise FlowError(f"OpenSTA at {corner} ran past {STA_TIMEOUT} s") from None
    report = result.stdout + result.stderr
    (folder / f"sta_{corner}.log").write_text(report)
    if result.returncode != 0:
        raise FlowError(f"OpenSTA at {corner} failed with exit code {result.returncode} "
                        f"(log {folder / f'sta_{corner}.log'})")
    return corner_figures(report)


def main():
    start = time.monotonic()
    try:
        home = flow_home()
        print(f"flow: OpenROAD-flow-scripts in {home}", flush=True)

        # Corner libraries and folders, checked before the run
        names = [f"{corner.upper()}_LIB_FILES" for corner in CORNERS] + ["RESULTS_DIR", "LOG_DIR", "REPORTS_DIR"]
        variables = flow_variables(names)
        libraries = {}
        for corner in CORNERS:
            files = variables[f"{corner.upper()}_LIB_FILES"].split()
            if len(files) != 1 or not Path(files[0]).is_file():
                raise FlowError(f"{corner} corner: expected one Liberty file that exists, found {files} "
                                "(is PDK_ROOT set?)")
            libraries[corner] = files[0]

        # Fresh run folder
        if WORK.exists():
            shutil.rmtree(WORK)
        WORK.mkdir(parents=True)
        log = WORK / "flow.log"

        # Stages
        for stage in STAGES:
            begun = time.monotonic()
            print(f"flow: {stage}", flush=True)
            run_stage(stage, log, FLOW_TIMEOUT - (time.monotonic() - start))
            print(f"flow: {stage} done in {time.monotonic() - begun:.0f} s", flush=True)
        flow_seconds = time.monotonic() - start

        # Timing, one corner at a time
        results = Path(variables["RESULTS_DIR"])
        corners = {}
        for corner in CORNERS:
            print(f"flow: OpenSTA at {corner} ({Path(libraries[corner]).name})", flush=True)
            corners[corner] = time_corner(corner, libraries[corner], results, WORK)

        # Routing
        route_log = Path(variables["LOG_DIR"]) / "5_2_route.log"
        drc = Path(variables["REPORTS_DIR"]) / "5_route_drc.rpt"
        if not route_log.is_file():
            raise FlowError(f"{route_log} is missing")
        violations = route_violations(route_log.read_text(), drc.read_text() if drc.is_file() else None)
        worst = worst_of(corners)
    except (FlowError, OSError) as error:
        print(f"flow: FAILED: {error}", flush=True)
        return 1

    print(f"flow_seconds = {flow_seconds:.0f}")
    for corner, figures in corners.items():
        print(f"setup_slack_{corner}_ns = {figures['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {figures['hold']:.4f}")
        print(f"s1_setup_margin_{corner}_ns = {figures['s1_setup']:.4f}")
        print(f"s1_hold_margin_{corner}_ns = {figures['s1_hold']:.4f}")
    print(f"s1_margin_ns = {worst['s1']:.4f}")
    print(f"setup_slack_ns = {worst['setup']:.4f}")
    print(f"hold_slack_ns = {worst['hold']:.4f}")
    print(f"route_violations = {violations}")
    spicerun.print_cpu(ngspice=False)
    return 0


if __name__ == "__main__":
    sys.exit(main())
