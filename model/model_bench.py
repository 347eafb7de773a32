"""Loop model bench"""

import argparse
import importlib.util
import math
import os
import shutil
import sys
import time
from pathlib import Path

from model import hold, params
from model.loop import Loop

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
RUNS = ROOT / "build" / "signoff"
CORNERS = ("tt", "ss", "ff")
COLD_START_TARGET = 4.0e9


def available(module):
    """True when module can be imported from this tree."""
    try:
        return importlib.util.find_spec(module) is not None
    except ModuleNotFoundError:
        return False


def preset_settling(parameters, start=0.4, band=8, tolerance=1e-3, limit=2000):
    """Time in s for the preset to bring vctl from start to within tolerance of Vp, in the model."""
    loop = Loop(parameters, parameters.temperature, params.F_REF, vdd=parameters.vdd, vctl=start)
    target = parameters.preset_voltage(parameters.temperature)
    for _ in range(limit):
        loop.cycle(band, 0, True, False)
        if abs(loop.vctl - target) < tolerance and abs(loop.middle - target) < tolerance:
            return loop.time
    raise RuntimeError(f"the preset leaves vctl {loop.vctl - target:+.4f} V off Vp after {limit} cycles")


def lock_point_lines(parameters, runs):
    """bandwidth_mhz and phase_margin_deg at every lock point the hold runs visit."""
    lines = []
    for run in runs:
        for point in run.points:
            bandwidth, margin = hold.loop_figures(parameters, point)
            print(f"model: {run.target / 1e9:.1f} GHz from {run.start:g} C, code {point.band}, {point.label}: "
                  f"vctl {point.vctl:.3f} V at {point.temperature:g} C and {point.vdd:g} V, trim {point.trim}",
                  flush=True)
            lines.append(f"bandwidth_mhz = {bandwidth / 1e6:.4f}")
            lines.append(f"phase_margin_deg = {margin:.3f}")
            print(lines[-2])
            print(lines[-1], flush=True)
    return lines


def jitter(folder, parameters, runs):
    """Jitter from the noise budget at the 4.0 GHz lock point searched at the corner's own end."""
    if not available("model.noise"):
        print("model: the noise budget (model.noise) is not in this tree, so no jitter_ps is printed", flush=True)
        return
    from model import noise
    run = min((run for run in runs if run.target == COLD_START_TARGET and run.points),
              key=lambda run: abs(run.start - parameters.temperature))
    point = run.points[0]
    budget = noise.budget(Path(folder) / "noise", parameters, point.band, point.vctl, point.temperature, point.trim)
    print(f"jitter_ps = {budget['jitter_ps']:.4f}", flush=True)


def lock_time(folder, parameters_path, parameters):
    """Cold start through the logic's own bench around the model."""
    if not available("tb.closed_loop"):
        print("model: the logic's cold-start bench (tb.closed_loop) is not in this tree, "
              "so no lock_time_us is printed", flush=True)
        return
    from tb import closed_loop
    result = closed_loop.cold_start(str(parameters_path), COLD_START_TARGET / params.DIVIDE, parameters.temperature,
                                    str(Path(folder) / "cold_start.json"), str(Path(folder) / "cold_start"))
    print(f"model: cold start ends on code {result['band']}, trim {result['trim']}, "
          f"cal_fail {result['cal_fail']}", flush=True)

    # A start that never locks has no lock time, so the row fails on nan
    if result["cal_fail"] or result["lock_time_us"] is None:
        print("model: the cold start did not lock", flush=True)
        print("lock_time_us = nan", flush=True)
        return
    print(f"lock_time_us = {result['lock_time_us']:.3f}", flush=True)


def copy_cases(runs=RUNS, cases=CASES):
    """Copy each corner's saved parameters from its newest model bench run into tests/cases."""
    for corner in CORNERS:
        found = sorted(Path(runs).glob(f"*/spec/model/{corner}/loop_{corner}.json"), key=lambda path: path.stat().st_mtime)
        if not found:
            raise ValueError(f"no model bench run at corner {corner} under {runs}")
        source = found[-1]
        parameters = params.LoopParameters.load(source)
        if parameters.corner != corner:
            raise ValueError(f"{source} holds corner {parameters.corner}, not {corner}")
        shutil.copyfile(source, Path(cases) / f"loop_{corner}.json")
        print(f"cases: loop_{corner}.json from {parameters.source}", flush=True)


def bench():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    print(f"model: corner {corner}, {os.environ.get('SIGNOFF_VDD', '?')} V, "
          f"{os.environ.get('SIGNOFF_TEMP', '?')} C", flush=True)
    started = time.monotonic()

    # Measure the blocks
    parameters = params.measure(folder)
    path = folder / f"loop_{corner}.json"
    parameters.save(path)
    print(f"model: parameters saved in {path} after {time.monotonic() - started:.0f} s", flush=True)
    for end in params.ENDS:
        print(f"vp_{'cold' if end < 0 else 'hot'}_v = {parameters.preset_voltage(end):.4f}")
    print(f"filter_r_kohm = {parameters.filter['r_ohm'] / 1e3:.3f}")
    print(f"filter_c1_pf = {parameters.filter['c1_f'] * 1e12:.3f}")
    print(f"filter_c2_pf = {parameters.filter['c2_f'] * 1e12:.4f}")
    print(f"preset_settle_us = {preset_settling(parameters) * 1e6:.3f}")
    if parameters.assumed_levels:
        print("model: the preset has no gain levels, so the gain comparators sit at Vp - 0.1 V and Vp + 0.15 V",
              flush=True)

    # Hold runs with the logic's trim table
    table, origin = hold.read_trim_table()
    print(f"model: trim table from {origin}: below {table['below']}, between {table['between']}, "
          f"above {table['above']}", flush=True)
    runs = hold.hold_runs(parameters, table, report=lambda line: print(f"model: {line}", flush=True))
    lock_point_lines(parameters, runs)
    visited = [run for run in runs if run.points]
    if not visited:
        raise RuntimeError("no hold run reached lock")
    print(f"hold_vctl_min_v = {min(run.vctl_min for run in visited):.4f}")
    print(f"hold_vctl_max_v = {max(run.vctl_max for run in visited):.4f}")
    print(f"hold_slips = {sum(run.slips for run in runs)}", flush=True)
    print(f"model: hold runs done after {time.monotonic() - started:.0f} s", flush=True)

    # Noise and cold start from their own modules
    jitter(folder, parameters, runs)
    lock_time(folder, path, parameters)
    print(f"model: done after {time.monotonic() - started:.0f} s", flush=True)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Loop model bench")
    parser.add_argument("--cases", action="store_true",
                        help="copy the parameters of the model bench runs at tt, ss and ff into tests/cases")
    arguments = parser.parse_args(argv)
    if arguments.cases:
        copy_cases()
        return 0
    return bench()


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"model: failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
