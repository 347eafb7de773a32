"""Results table of a sign-off run"""

import itertools
import json
import math
import re
import sys
import tomllib
from pathlib import Path

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
FIGURE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(\S*)")
STRETCH_NOTE = re.compile(r"stretch row (\S+), (not measured|measured|met|missed)\b")
TYPICAL = ("tt", "typ", "typ", "typ")
ITEM_STATUS = {"pass": "pass", "fail": "fail", "error": "fail"}
NO_VALUE = "no value"


class Missing(Exception):
    """A folder, log or value that a cell of the table needs"""


def load_config(path):
    """Corners, benches and rows, those of the included files first."""
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    included = data.get("include", [])
    parts = [load_config(name) for name in ([included] if isinstance(included, str) else included)]
    merged = {"corner": [], "bench": [], "spec": []}
    for part in [*parts, data]:
        for key in merged:
            merged[key] += part.get(key, [])
    return merged


def significant(value):
    if value == 0:
        return "0"
    digits = 3 - math.floor(math.log10(abs(value)))
    rounded = round(value, digits)
    if not 1e-3 <= abs(rounded) < 1e6:
        return f"{value:.3e}"
    text = f"{rounded:.{max(digits, 0)}f}"
    return text.rstrip("0").rstrip(".") if "." in text else text


def limit_text(row):
    unit = row.get("unit", "")
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif low is not None:
        text = f"≥ {low:g}"
    elif high is not None:
        text = f"≤ {high:g}"
    else:
        text = ""
    if text and unit:
        text += unit if unit == "%" else f" {unit}"
    if row.get("stretch"):
        text = f"{text} (stretch)" if text else "stretch"
    return text


def summary(values, row):
    """The worst value by the row's bounds, or the range for a row with both or none."""
    low, high = row.get("min"), row.get("max")
    if high is not None and low is None:
        return significant(max(values))
    if low is not None and high is None:
        return significant(min(values))
    least, most = significant(min(values)), significant(max(values))
    return least if least == most else f"{least} to {most}"


def typical_corner(corners):
    def kind(corner):
        return tuple(corner.get(part, "typ") for part in ("process", "res", "cap", "hbt"))

    return min(corners, key=lambda corner: kind(corner) != TYPICAL)["name"]


def row_corners(row, config):
    """The corners at which the row is measured."""
    bench = benches(config).get(row_bench(row), {})
    if row.get("corners"):
        return list(row["corners"])
    if row.get("samples") or bench.get("no_corners"):
        return [typical_corner(config["corner"])]
    return [corner["name"] for corner in config["corner"]]


def benches(config):
    return {bench["name"]: bench for bench in config["bench"]}


def row_bench(row):
    return row["figure"].rpartition(".")[0]


def point_names(row, corner):
    """Folder names of the row's conditions at one corner, every combination of its at."""
    at = {str(name).lower(): value if isinstance(value, list) else [value]
          for name, value in sorted(row.get("at", {}).items())}
    names = []
    for values in itertools.product(*at.values()):
        point = " ".join([corner, *(f"{name}={value}" for name, value in zip(at, values))])
        names.append(re.sub(r"[^\w.+-]", "_", point))
    return names


def row_folders(run, row, corner):
    """Every run folder that the row reads at one corner, and what is missing."""
    place = Path(run) / "spec" / row_bench(row)
    folders, missing = [], []
    for name in point_names(row, corner):
        if not row.get("samples"):
            folder = place / name
            if folder.is_dir():
                folders.append(folder)
            else:
                missing.append(f"no folder {folder}")
            continue

        # Take every sample folder, since the seeds follow the run's own seed
        pattern = re.compile(re.escape(name) + r"_sample_\d+")
        found = sorted(path for path in place.glob(f"{name}_sample_*") if pattern.fullmatch(path.name))
        folders += found
        if len(found) < row["samples"]:
            missing.append(f"{len(found)} of {row['samples']} sample folders {place / name}_sample_N")
    return folders, missing


def read_values(log, key):
    """Every value printed as 'KEY = VALUE' in the log."""
    if not log.is_file():
        raise Missing(f"no log {log}")
    values = []
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if not match or match[1].lower() != key.lower():
            continue
        if not NUMBER.fullmatch(match[2]) or not math.isfinite(float(match[2])):
            raise Missing(f"{key} = {match[2]!r} is not a number in {log}")
        values.append(float(match[2]))
    if not values:
        raise Missing(f"no {key} in {log}")
    return values


def corner_values(run, row, corner, config):
    """Every value of the row at one corner, and what is missing."""
    bench = benches(config).get(row_bench(row))
    if bench is None:
        return [], [f"{row['figure']} names no bench of the configuration"]
    log_name = "run.log" if "deck" in bench else "command.log"
    key = row["figure"].rpartition(".")[2]
    folders, missing = row_folders(run, row, corner)
    values = []
    for folder in folders:
        try:
            values += read_values(folder / log_name, key)
        except Missing as error:
            missing.append(str(error))
    return values, missing


def margin(value, row):
    """Distance inside the row's nearest bound, negative outside."""
    sides = [sign * (value - row[bound]) for sign, bound in ((1, "min"), (-1, "max")) if row.get(bound) is not None]
    return min(sides, default=0)


def read_report(run):
    """The run's report.json, or None and the reason."""
    path = Path(run) / "report.json"
    try:
        report = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        return None, f"no readable report {path} ({error})"
    if not isinstance(report, dict) or not isinstance(report.get("checks"), dict):
        return None, f"no readable report {path} (it holds no checks)"
    return report, ""


def row_status(report, row):
    if report is None:
        return "no report"
    check = report["checks"].get("spec")
    if check is None or "spec" in report.get("not_run", []):
        return "not run"

    # Read stretch rows from the notes, since the check lists them there and not as items
    if row.get("stretch"):
        for note in check.get("notes", []):
            match = STRETCH_NOTE.match(note)
            if match and match[1] == row["name"]:
                return "pass" if match[2] in ("met", "measured") else "fail"
        return "not run"

    items = [item for item in check.get("items", []) if item.get("name") == row["name"]]
    if not items:
        return "not run"
    item = items[0]
    pending = "pending" in item and (not report.get("release") or item.get("may_stand"))
    if pending or "[open:" in item.get("text", ""):
        return "open"
    if item.get("status") not in ITEM_STATUS:
        raise ValueError(f"row {row['name']} has the unknown status {item.get('status')!r} in report.json")
    return ITEM_STATUS[item["status"]]


def verdict_line(report):
    """The verdict line as the sign-off command printed it at the end of the run."""
    if report is None or "verdict" not in report:
        return ""
    checks = report["checks"]

    def named(*states):
        return [name for name, result in checks.items() if result.get("status") in states]

    parts = [f"{len(named('pass'))} passed"]
    for words, names in (("failed", named("fail", "error")), ("open", named("open")),
                         ("not applicable", named("n/a")), ("not run", report.get("not_run", []))):
        if names:
            parts.append(f"{words}: {', '.join(names)}")
    verdict = report["verdict"]
    shown = "" if verdict == "PASS" else " (not signed off)"
    return f"SIGNOFF {verdict} {report.get('name', '')}{shown}: {'; '.join(parts)}"


def spec_ran(report):
    return report is not None and "spec" in report["checks"] and "spec" not in report.get("not_run", [])


def judged_figure(report, row):
    """The worst figure that the run recorded for the row, or None where it judged no value."""
    figures = report.get("figures", {})
    for key in (f"spec.{row['name']}", f"spec.{row['name']}.schematic"):
        if key in figures:
            return figures[key]
    return None


def judged_text(report, row):
    """The report's words on the row, from its item or its stretch note."""
    check = report["checks"]["spec"]
    for item in check.get("items", []):
        if item.get("name") == row["name"]:
            return item.get("text", "")
    for note in check.get("notes", []):
        if note.startswith(f"stretch row {row['name']},"):
            return note
    return "no item names it"


def table(config, run, report):
    """The Markdown lines of the table, and every problem found."""
    corners = [corner["name"] for corner in config["corner"]]
    lines = ["| " + " | ".join(["Row", "Limit", *corners, "Status", "Bench"]) + " |",
             "|---" * (len(corners) + 4) + "|"]
    problems = []
    for row in config["spec"]:
        name, measured = row["name"], row_corners(row, config)
        cells, every, complete = [], [], True
        for corner in corners:
            if corner not in measured:
                cells.append("")
                continue
            values, missing = corner_values(run, row, corner, config)
            every += values
            complete = complete and not missing
            cells.append(NO_VALUE if missing else summary(values, row))
            problems += [f"{name} at {corner}: {reason}" for reason in missing]

        # Hold the cells to the report's figure. A row that the run judged without a value loses its cells,
        # since a command that was killed at its time-out leaves a partial log.
        if spec_ran(report):
            figure = judged_figure(report, row)
            if figure is None:
                cells = [NO_VALUE if text else text for text in cells]
                problems.append(f"{name}: report.json holds no figure of it ({judged_text(report, row)})")
            elif complete and not row.get("statistic") and (row.get("min") is not None or row.get("max") is not None):
                worst = min(every, key=lambda value: margin(value, row))
                if not math.isclose(worst, figure, rel_tol=1e-9, abs_tol=1e-15):
                    problems.append(f"{name}: the logs give {worst:.7g} as the worst, report.json {figure:.7g}")

        try:
            status = row_status(report, row)
        except ValueError as error:
            status = "unknown"
            problems.append(str(error))
        lines.append("| " + " | ".join([f"`{name}`", limit_text(row), *cells, status, f"`{row_bench(row)}`"]) + " |")
    return lines, problems


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 2:
        print("usage: python3 -m scripts.results CONFIG RUN_FOLDER", file=sys.stderr)
        return 2
    config_path, run = args
    config = load_config(config_path)
    print(f"results: {len(config['spec'])} rows of {config_path} from {run}", file=sys.stderr)

    # Read the report, then every row's folders
    report, problem = read_report(run)
    lines, problems = table(config, run, report)
    if problem:
        problems.insert(0, problem)

    print("\n".join(lines))
    if line := verdict_line(report):
        print(f"\n{line}")
    for problem in problems:
        print(f"results: {problem}", file=sys.stderr)
    if problems:
        print(f"results: {len(problems)} problems, see above", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
