"""Block benches at the crossings"""

import math
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "benches/crossings.toml"
PROJECT = "signoff/yardclock.toml"
DOCUMENT = "doc/crossings.rst"
RUNS = "build/crossings"
REFERENCE = "tt"
PARALLEL = 3
BEGIN = ".. crossing tables begin"
END = ".. crossing tables end"

# Figures shown for a bench that no row judges
SHOWN = {
    "tb_pfd": ("reset_ps", "inphase_up_ps", "skew_ps"),
    "tb_coil": ("l_nh", "q"),
    "tb_bank": ("lsb_ff", "bank_span_ff", "varactor_span_ff"),
    "tb_div2_cml": ("ratio", "duty_pct", "i_ma"),
    "tb_div8": ("ratio", "rise_ps"),
    "tb_bias": ("i_cp_ua", "i_pre_ua", "startup_us"),
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?nan|[-+]?inf"
FIGURE = re.compile(
    rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})((?:\s+\w+=\s*\S+)*)\s*$", re.IGNORECASE)


@dataclass
class Row:
    name: str
    bench: str
    figure: str
    minimum: float | None = None
    maximum: float | None = None
    stretch: bool = False
    corners: tuple = ()


@dataclass
class Verdict:
    bench: str
    corner: str
    passed: bool
    judged: bool = False
    shown: list = field(default_factory=list)
    notes: list = field(default_factory=list)


def read_toml(path):
    with open(ROOT / path, "rb") as handle:
        return tomllib.load(handle)


def configuration(path):
    """A configuration with the corners and rows of its includes added."""
    data = read_toml(path)
    includes = data.get("include", [])
    corners, specs = list(data.get("corner", [])), list(data.get("spec", []))
    for name in [includes] if isinstance(includes, str) else includes:
        included = configuration(name)
        corners += included["corner"]
        specs += included["spec"]
    return dict(data, corner=corners, spec=specs)


def project_rows(path=PROJECT):
    """Every [[spec]] row of the project configuration."""
    rows = []
    for spec in configuration(path)["spec"]:
        bench, _, figure = spec["figure"].partition(".")
        if not figure:
            raise ValueError(f"row {spec['name']} has figure {spec['figure']!r} without a bench")
        rows.append(Row(spec["name"], bench, figure, spec.get("min"), spec.get("max"),
                        bool(spec.get("stretch", False)), tuple(spec.get("corners", ()))))
    return rows


def crossing_setup(config=CONFIG, project=PROJECT):
    """The crossing corners (those the project configuration lacks) and the benches."""
    crossing = configuration(config)
    known = {corner["name"] for corner in configuration(project)["corner"]}
    corners = [corner["name"] for corner in crossing["corner"] if corner["name"] not in known]
    benches = [bench["name"] for bench in crossing.get("bench", [])]
    if not corners or not benches:
        raise ValueError(f"{config} has no crossing corners or no benches")
    return corners, benches


def parse_figures(text):
    """Figures printed as 'name = value' lines, each name with every value in order."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return figures


def margin(value, row):
    """Distance inside the row's nearest limit, negative outside."""
    if math.isnan(value):
        return -math.inf
    sides = []
    if row.minimum is not None:
        sides.append(value - row.minimum)
    if row.maximum is not None:
        sides.append(row.maximum - value)
    if not sides:
        raise ValueError(f"row {row.name} has neither min nor max")
    return min(sides)


def worst(values, row):
    """The value with the least margin against the row."""
    if not values:
        raise ValueError(f"no value of {row.figure} to judge against {row.name}")
    return min(values, key=lambda value: margin(value, row))


def judge(bench, corner, figures, expected, rows):
    """Verdict of one bench at one corner against its rows and the reference printout."""
    verdict = Verdict(bench, corner, True)

    # Check that the bench printed what the reference run printed
    if not figures:
        verdict.passed = False
        verdict.notes.append("printed no figure")
    for name, values in expected.items():
        count = len(figures.get(name, []))
        if count != len(values):
            verdict.passed = False
            verdict.notes.append(f"{name} printed {count} times, {len(values)} at {REFERENCE}")
    for name, values in figures.items():
        if not all(math.isfinite(value) for value in values):
            verdict.passed = False
            verdict.notes.append(f"{name} is not finite")

    # Hold the figures to the rows
    judged = set()
    for row in rows:
        if row.bench != bench:
            continue
        if row.corners and corner not in row.corners:
            verdict.notes.append(f"{row.name} holds only at {', '.join(row.corners)}")
            continue
        values = figures.get(row.figure, [])
        if not values:
            verdict.passed = False
            verdict.notes.append(f"{row.name}: {row.figure} not printed")
            continue
        value = worst(values, row)
        judged.add(row.figure)
        met = margin(value, row) >= 0
        shown = f"{row.figure} {value:.5g}"
        if shown not in verdict.shown:
            verdict.shown.append(shown)
        if not met and row.stretch:
            verdict.notes.append(f"stretch {row.name} missed")
        elif not met:
            verdict.passed = False
            verdict.notes.append(f"{row.name} missed")

    # Show a few figures of a bench without rows
    verdict.judged = bool(judged)
    if not judged:
        for name in SHOWN.get(bench, ()):
            values = figures.get(name)
            if values:
                spread = f"{min(values):.5g}" if len(set(values)) == 1 else \
                    f"{min(values):.5g} to {max(values):.5g}"
                verdict.shown.append(f"{name} {spread}")
    return verdict


def run_folder(bench, corner):
    return ROOT / RUNS / f"{bench}.{corner}"


def bench_log(folder, bench, corner):
    """The printout of a deck bench (run.log) or of a command bench (command.log), or None."""
    runs = folder / "spec" / bench / corner
    for name in ("run.log", "command.log"):
        if (runs / name).is_file():
            return runs / name
    return None


def run_bench(bench, corner, config=CONFIG):
    """One signoff sim run in its own folder, returning the figures of its log."""
    folder = run_folder(bench, corner)
    command = ["signoff", "sim", config, bench, "--corner", corner, "-j", "1", "--out", str(folder)]
    start = time.monotonic()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    seconds = time.monotonic() - start
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sim.out").write_text(result.stdout + result.stderr)
    log = bench_log(folder, bench, corner)
    if result.returncode != 0 or log is None:
        print(f"crossings: {bench} at {corner} did not run (exit {result.returncode})", flush=True)
        return None, seconds, []

    # Name the cells simulated from their layout
    # signoff writes a schematic as CELL.schematic.spice and a layout's netlist as CELL.spice.
    drawn = sorted(path.name.split(".")[0] for path in (folder / "netlists").glob("*.spice")
                   if not path.name.endswith(".schematic.spice"))

    figures = parse_figures(log.read_text(errors="replace"))
    print(f"crossings: {bench} at {corner} printed {sum(map(len, figures.values()))} values "
          f"in {seconds:.0f} s", flush=True)
    return figures, seconds, drawn


def run_all(corners, benches, rows):
    """Every bench at the reference corner and at every crossing, three at a time."""
    jobs = [(bench, corner) for bench in benches for corner in [REFERENCE] + corners]
    with ThreadPoolExecutor(PARALLEL) as pool:
        results = dict(zip(jobs, pool.map(lambda job: run_bench(*job), jobs)))

    verdicts = []
    for bench in benches:
        expected = results[(bench, REFERENCE)][0]
        for corner in corners:
            figures, seconds, drawn = results[(bench, corner)]
            if expected is None:
                verdict = Verdict(bench, corner, False, notes=[f"did not run at {REFERENCE}"])
            elif figures is None:
                verdict = Verdict(bench, corner, False, notes=["did not run"])
            else:
                verdict = judge(bench, corner, figures, expected, rows)
            verdict.notes += [f"extracted {cell}" for cell in drawn] + [f"{seconds:.0f} s"]
            verdicts.append(verdict)
    return verdicts


def crossing_table(corner, verdicts):
    """One RST list table of a crossing."""
    lines = [f".. list-table:: {corner}", "   :header-rows: 1", "   :widths: 14 50 36", "",
             "   * - Bench", "     - Figures", "     - Verdict"]
    for verdict in verdicts:
        if verdict.corner != corner:
            continue
        state = "fails"
        if verdict.passed:
            state = "meets its rows" if verdict.judged else "works"
        if verdict.notes:
            state += f" ({'; '.join(verdict.notes)})"
        lines += [f"   * - {verdict.bench}",
                  f"     - {', '.join(verdict.shown) or '(none shown)'}",
                  f"     - {state}"]
    return lines + [""]


def source_commit():
    """The checkout's commit, marked dirty where files differ from it, so that the tables name their run."""
    try:
        result = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=7"], cwd=ROOT,
                                capture_output=True, text=True, timeout=30)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise RuntimeError(f"git could not name the checkout's commit: {error}") from None
    if result.returncode != 0 or not result.stdout.strip():
        raise RuntimeError(f"git could not name the checkout's commit: {result.stderr.strip()}")
    return result.stdout.strip()


def write_document(corners, verdicts, minutes, commit, path=DOCUMENT):
    """Put the tables between the markers of the document, leaving the rest."""
    document = ROOT / path
    text = document.read_text()
    if BEGIN not in text or END not in text:
        raise ValueError(f"{path} lacks the markers {BEGIN!r} and {END!r}")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    body = ["", f"The tables were written by ``make crossings`` on commit {commit} in {minutes:.0f} minutes "
            f"of wall time, {PARALLEL} runs at a time.", ""]
    for corner in corners:
        body += crossing_table(corner, verdicts)
    document.write_text(head + BEGIN + "\n" + "\n".join(body) + "\n" + END + tail)


def main():
    start = time.monotonic()
    commit = source_commit()
    corners, benches = crossing_setup()
    rows = project_rows()
    print(f"crossings: {len(benches)} benches at {', '.join(corners)} and {REFERENCE}", flush=True)

    verdicts = run_all(corners, benches, rows)
    minutes = (time.monotonic() - start) / 60
    write_document(corners, verdicts, minutes, commit)

    failed = [verdict for verdict in verdicts if not verdict.passed]
    for verdict in failed:
        print(f"crossings: {verdict.bench} at {verdict.corner}: {'; '.join(verdict.notes)}",
              flush=True)
    print(f"crossings: {len(verdicts) - len(failed)} of {len(verdicts)} runs work and meet "
          f"their rows, {minutes:.1f} minutes", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
