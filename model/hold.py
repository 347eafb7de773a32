"""Temperature hold runs"""

import argparse
import json
import math
import sys
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from model import linear, params
from model.loop import Loop
from tb import trim_table

ROOT = Path(__file__).resolve().parent.parent
PACKAGE = ROOT / "rtl" / "yc_pkg.sv"
SUPPLY_LOW, SUPPLY_HIGH = 1.71, 1.89
PRESET_CYCLES = 64
ACQUIRE_CYCLES = 256
LOCK_CYCLES = 128
SETTLE_CYCLES = 256
RAMP_CYCLES = 2000
# Aim at the geometric centre of the 2.5 to 4 MHz row, which leaves the same margin in ratio to both limits
BANDWIDTH_TARGET = math.sqrt(2.5e6 * 4.0e6)
OUTCOMES = ("below", "between", "above")
RUNS_FILE = "hold_runs.json"

def outcome(gain):
    """Name of a gain-comparator reading; the impossible 10 reads as between."""
    return {0: "below", 1: "between", 2: "between", 3: "above"}[gain]


def read_trim_table(path=PACKAGE):
    """{outcome: signed code} from the reset values in the logic's package."""
    return dict(zip(OUTCOMES, trim_table.read_trim_table(path)))


@dataclass
class LockPoint:
    label: str
    band: int
    trim: int
    vctl: float
    temperature: float
    vdd: float


@dataclass
class HoldRun:
    target: float
    start: float
    band: int
    outcome: str = ""
    trim: int = 0
    cal_fail: bool = False
    slips: int = 0
    vctl_min: float = math.inf
    vctl_max: float = -math.inf
    points: list = field(default_factory=list)
    trace: list = field(default_factory=list, repr=False)


def loop_figures(parameters, point, trim=None):
    """(bandwidth Hz, phase margin deg) of the linear loop at a lock point."""
    trim = point.trim if trim is None else trim
    arguments = parameters.noise_inputs(point.band, point.vctl, point.temperature, trim)
    del arguments["f_ref_hz"]
    return linear.bandwidth_hz(**arguments), linear.phase_margin_deg(**arguments)


def searched_codes(parameters, target, temperature, vdd):
    """Final codes that a count error of one can give, with the bank at this supply."""
    shift = parameters.supply_shift(temperature, vdd)
    frequencies = np.array(parameters.band_frequencies(temperature)) + shift
    codes = params.reachable_codes(list(frequencies), target)
    return codes, list(frequencies)


def _hold(loop, cycles, run, band, record=True):
    for _ in range(cycles):
        loop.cycle(band, run.trim, False, True)
        if record:
            run.vctl_min = min(run.vctl_min, loop.vctl)
            run.vctl_max = max(run.vctl_max, loop.vctl)


def _ramp(loop, begin, end, run, band):
    for index in range(1, RAMP_CYCLES + 1):
        loop.temperature = begin + (end - begin) * index / RAMP_CYCLES
        _hold(loop, 1, run, band)
        run.trace.append((loop.temperature, loop.vctl))


def hold_run(parameters, target, start, band, table):
    """Release at Vp(start), set the trim, step the supply, then ramp to the other end and back."""
    other = params.ENDS[1] if start == params.ENDS[0] else params.ENDS[0]
    run = HoldRun(target=target, start=start, band=band)
    loop = Loop(parameters, start, target / params.DIVIDE, vdd=SUPPLY_LOW)

    # Preset, then release preset and pump together
    for _ in range(PRESET_CYCLES):
        loop.cycle(band, 0, True, False)
    for _ in range(ACQUIRE_CYCLES):
        loop.cycle(band, 0, False, True)

    # Set the trim from the gain comparators and wait for lock
    run.outcome = outcome(loop.gain)
    run.trim = table[run.outcome]
    _hold(loop, LOCK_CYCLES, run, band, record=False)
    loop.slips = 0

    # Supply step and back, then the ramp
    def point(label):
        run.points.append(LockPoint(label, band, run.trim, loop.well - loop.gate, loop.temperature, loop.vdd))

    _hold(loop, SETTLE_CYCLES, run, band)
    point("released")
    loop.vdd = SUPPLY_HIGH
    _hold(loop, SETTLE_CYCLES, run, band)
    point("supply high")
    loop.vdd = SUPPLY_LOW
    _hold(loop, SETTLE_CYCLES, run, band)
    _ramp(loop, start, other, run, band)
    _hold(loop, SETTLE_CYCLES, run, band)
    point("far end")
    _ramp(loop, other, start, run, band)
    _hold(loop, SETTLE_CYCLES, run, band)
    point("back")
    run.slips = loop.slips
    return run


def hold_runs(parameters, table=None, report=print, targets=params.TARGETS):
    """Every hold case: three targets, both search ends, every code a count error of one gives."""
    table = read_trim_table() if table is None else table
    runs = []
    for target in targets:
        for start in params.ENDS:
            codes, frequencies = searched_codes(parameters, target, start, SUPPLY_LOW)
            for band in codes:
                count = params.window_count(frequencies[band], target)
                if (band == 15 and math.floor(count) >= 131) or (band == 0 and math.floor(count) <= 125):
                    run = HoldRun(target=target, start=start, band=band, cal_fail=True, slips=1)
                    report(f"hold: {target / 1e9:.1f} GHz searched at {start:g} C ends at code {band} "
                           f"with a count of {count:.1f}, so calibration fails")
                    runs.append(run)
                    continue
                run = hold_run(parameters, target, start, band, table)
                report(f"hold: {target / 1e9:.1f} GHz from {start:g} C on code {band}, {run.outcome}, trim "
                       f"{run.trim}: vctl {run.vctl_min:.3f} to {run.vctl_max:.3f} V, {run.slips} slips")
                runs.append(run)
    return runs


def save_runs(runs, path, source):
    """Write the hold runs, their lock points and traces as JSON with a source naming the run."""
    data = {"source": source, "runs": [asdict(run) for run in runs]}
    Path(path).write_text(json.dumps(data) + "\n")


def load_runs(path):
    """(source, runs) from a file that save_runs wrote."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no hold runs; the model bench writes them "
                         "(signoff sim signoff/yardclock.toml model --corner CORNER)")
    try:
        data = json.loads(path.read_text())
        runs = []
        for entry in data["runs"]:
            points = [LockPoint(**point) for point in entry.pop("points")]
            trace = [tuple(sample) for sample in entry.pop("trace")]
            runs.append(HoldRun(**entry, points=points, trace=trace))
        source = data["source"]
    except (json.JSONDecodeError, KeyError, TypeError, AttributeError) as error:
        raise ValueError(f"{path}: garbled hold runs ({type(error).__name__}: {error})") from None
    if not isinstance(source, str) or not source.strip() or not runs:
        raise ValueError(f"{path}: hold runs need a source and at least one run")
    return source, runs


def measured_trims(groups):
    """Trim codes whose charge every parameter set in groups has measured."""
    sets = [set(parameters.charge["trims"]) for pairs in groups.values() for parameters, _ in pairs]
    if not sets:
        raise ValueError("no lock points to place the trim table on")
    trims = sorted(set.intersection(*sets))
    if not trims:
        raise ValueError("no trim code has its charge measured in every parameter set")
    return trims


def choose_trims(groups, target=BANDWIDTH_TARGET):
    """Trim code for each gain outcome that keeps the bandwidth nearest target at all its points.

    groups maps an outcome to a list of (parameters, lock point) pairs, from every corner. The
    bandwidth follows the charge slope at the lock skew, so only trims with a measured charge
    table in every set are candidates.
    """
    trims = measured_trims(groups)
    table = {}
    for name in OUTCOMES:
        pairs = groups.get(name, [])
        if not pairs:
            table[name] = 0
            continue
        best = None
        for trim in trims:
            spread = max(abs(math.log(loop_figures(parameters, point, trim)[0] / target)) for parameters, point in pairs)
            if best is None or spread < best[1]:
                best = (trim, spread)
        table[name] = best[0]
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(description="Choose the trim table from saved loop parameters")
    parser.add_argument("cases", nargs="+", help="LoopParameters JSON files, one for each corner")
    arguments = parser.parse_args(argv)

    # Gather lock points by gain outcome over every corner
    groups = {}
    for path in arguments.cases:
        parameters = params.LoopParameters.load(path)
        print(f"trims: hold runs at {parameters.corner}", flush=True)
        for run in hold_runs(parameters, report=lambda line: print(line, flush=True)):
            groups.setdefault(run.outcome, []).extend((parameters, point) for point in run.points)
    table = choose_trims(groups)
    print(f"trims: candidates {measured_trims(groups)}", flush=True)
    for name in OUTCOMES:
        spread = [loop_figures(parameters, point, table[name])[0] for parameters, point in groups.get(name, [])]
        if spread:
            print(f"trims: {name} at trim {table[name]} gives {min(spread) / 1e6:.2f} to "
                  f"{max(spread) / 1e6:.2f} MHz over {len(spread)} lock points", flush=True)
        print(f"trim_{name} = {table[name]}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError) as error:
        print(f"trims: failed: {error}", file=sys.stderr)
        sys.exit(1)
