"""Loop model bench"""

import argparse
import importlib.util
import math
import os
import subprocess
import sys
import time
from pathlib import Path

from model import hold, noise, params, spicerun
from model.loop import Loop

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
RUNS = ROOT / "build" / "signoff"
CORNERS = ("tt", "ss", "ff")
COLD_START_TARGET = 4.0e9

# Quantities of the saved parameters that the logic bench leans on, each with its tolerance and unit
SAVED_TOLERANCES = {
    "preset voltage": (5e-3, "V"),
    "preset resistance": (0.10, "relative"),
    "band frequencies at Vp": (5e6, "Hz"),
    "oscillator gain at Vp": (0.05, "relative"),
    "comparator trip points": (5e-3, "V"),
    "pump currents": (0.03, "relative"),
    "filter R and C1": (0.02, "relative"),
    "vctl node capacitance": (0.05, "relative"),
    "supply pushing": (2e6, "Hz/V"),
    "charge slope": (0.03, "relative"),
    "zero-charge skew": (2e-12, "s"),
}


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
    """Jitter from the noise budget at the 4.0 GHz lock point searched nearest the corner's temperature."""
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


def saved_quantities(parameters):
    """Labelled values of every quantity in SAVED_TOLERANCES."""
    quantities = {name: {} for name in SAVED_TOLERANCES}
    preset = parameters.preset
    for key in ("voltage", "level_low", "level_high"):
        for temperature, value in zip(preset["temperatures"], preset.get(key) or []):
            quantities["preset voltage"][f"{key} at {temperature:g} C"] = value
    quantities["preset resistance"]["switch"] = preset["resistance_ohm"]

    # Bank, gain and vctl node at each end
    for index, end in enumerate(parameters.bank["temperatures"]):
        for code, frequency in enumerate(parameters.bank["frequency_hz"][index]):
            quantities["band frequencies at Vp"][f"code {code} at {end:g} C"] = frequency
        vp = parameters.preset_voltage(end)
        quantities["oscillator gain at Vp"][f"code 8 at {end:g} C"] = parameters.gain(8, vp, end)
        quantities["vctl node capacitance"][f"Vp at {end:g} C"] = parameters.node_capacitance(vp, end)
    quantities["comparator trip points"].update(parameters.window)

    # Pump, filter and supply
    for table in ("source_a", "sink_a"):
        for index, end in enumerate(parameters.pump["temperatures"]):
            for trim, row in zip(params.TRIMS, parameters.pump[table][index]):
                for vctl, value in zip(parameters.pump["vctl"], row):
                    quantities["pump currents"][f"{table} of trim {trim} at {vctl:g} V, {end:g} C"] = value
    for key in ("r_ohm", "c1_f"):
        quantities["filter R and C1"][key] = parameters.filter[key]
    for end, value in zip(parameters.supply["temperatures"], parameters.supply["hz_per_v"]):
        quantities["supply pushing"][f"{end:g} C"] = value

    # Charge a cycle
    for trim in parameters.charge["trims"]:
        for end in parameters.charge["temperatures"]:
            label = f"trim {trim} at {end:g} C"
            quantities["charge slope"][label] = parameters.slope(trim, parameters.charge["vctl"], end)
            quantities["zero-charge skew"][label] = parameters.zero_skew(trim, end)
    return quantities


def saved_difference(fresh, saved):
    """(worst, {quantity: (share, label)}): each quantity's largest |fresh - saved| as a share of its tolerance.

    Saved parameters of another corner, or with entries that the fresh run lacks or adds, fail.
    """
    if fresh.corner != saved.corner:
        raise ValueError(f"the saved parameters are of corner {saved.corner}, not {fresh.corner}")
    new, old = saved_quantities(fresh), saved_quantities(saved)
    found = {}
    for name, (tolerance, unit) in SAVED_TOLERANCES.items():
        if set(new[name]) != set(old[name]):
            extra = sorted(set(old[name]) - set(new[name]))
            lacking = sorted(set(new[name]) - set(old[name]))
            raise ValueError(f"the saved {name} differs in its entries (saved only: {extra}, fresh only: {lacking})")
        share, where = 0.0, "no entry"
        for label, value in new[name].items():
            difference = abs(value - old[name][label])
            if unit == "relative":
                difference /= abs(old[name][label])
            ratio = difference / tolerance
            if not math.isfinite(ratio):
                raise ValueError(f"the saved {name} at {label} gives no finite difference")
            if ratio >= share:
                share, where = ratio, label
        found[name] = (share, where)
    return max(share for share, _ in found.values()), found


def saved_parameters(parameters, path=None):
    """Print saved_parameters, the worst share of its tolerance by which the logic bench's case differs.

    A case that cannot be read or compared prints nan, which fails the row.
    """
    path = Path(CASES / f"loop_{parameters.corner}.json" if path is None else path)
    try:
        saved = params.LoopParameters.load(path)
        worst, found = saved_difference(parameters, saved)
    except (ValueError, KeyError, TypeError, IndexError) as error:
        print(f"model: the saved parameters in {path} cannot be compared: {error}", flush=True)
        print("saved_parameters = nan", flush=True)
        return math.nan
    print(f"model: saved parameters from {saved.source}", flush=True)
    for name, (share, where) in found.items():
        tolerance, unit = SAVED_TOLERANCES[name]
        print(f"model: saved {name}: {share:.3f} of its {tolerance:g} {unit} tolerance, worst at {where}",
              flush=True)
    print(f"saved_parameters = {worst:.4f}", flush=True)
    return worst


def commit():
    """The tree's commit, and whether it has changes beside it, for the cases' source."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit"
    return f"commit {head}" + (" with uncommitted changes" if changed else "")


def copy_cases(runs=RUNS, cases=CASES):
    """Copy each corner's saved parameters from its newest model bench run into tests/cases.

    Every corner is read before any is written, so that a missing or garbled run leaves the cases as they were.
    """
    tree = commit()
    found = {}
    for corner in CORNERS:
        runs_found = sorted(Path(runs).glob(f"*/spec/model/{corner}/loop_{corner}.json"),
                            key=lambda path: path.stat().st_mtime)
        if not runs_found:
            raise ValueError(f"no model bench run at corner {corner} under {runs}")
        source = runs_found[-1]
        parameters = params.LoopParameters.load(source)
        if parameters.corner != corner:
            raise ValueError(f"{source} holds corner {parameters.corner}, not {corner}")
        parameters.source = (f"generated by python3 -m model.model_bench --cases from the {parameters.source}, "
                             f"which `signoff sim signoff/yardclock.toml model --corner {corner}` ran, copied on {tree}")
        found[corner] = parameters

    # Write them all
    for corner, parameters in found.items():
        parameters.save(Path(cases) / f"loop_{corner}.json")
        print(f"cases: loop_{corner}.json {parameters.source}", flush=True)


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
    if "r3_ohm" in parameters.filter:
        print(f"filter_r3_kohm = {parameters.filter['r3_ohm'] / 1e3:.4f}")
    print(f"preset_settle_us = {preset_settling(parameters) * 1e6:.3f}")
    for trim in parameters.charge["trims"]:
        for end in parameters.charge["temperatures"]:
            source, sink = parameters.pump_currents(trim, parameters.charge["vctl"], end)
            slope = parameters.slope(trim, parameters.charge["vctl"], end)
            print(f"model: trim {trim} at {end:g} C: charge slope {slope * 1e6:.1f} uA at the zero-charge skew "
                  f"{parameters.zero_skew(trim, end) * 1e12:+.2f} ps, {slope / (0.5 * (source + sink)):.2f} "
                  f"times the DC current", flush=True)
    slopes = parameters.charge.get("slopes")
    for trim in [] if slopes is None else slopes["trims"]:
        for end in parameters.charge["temperatures"]:
            ratios = [parameters.slope(trim, vctl, end) / parameters.slope(trim, parameters.charge["vctl"], end)
                      for vctl in slopes["vctl"]]
            print(f"model: trim {trim} at {end:g} C: charge slope near lock at "
                  f"{', '.join(f'{vctl:g}' for vctl in slopes['vctl'])} V is "
                  f"{', '.join(f'{ratio:.3f}' for ratio in ratios)} of that at {parameters.charge['vctl']:g} V",
                  flush=True)

    # Logic bench's saved parameters against these
    saved_parameters(parameters)
    if parameters.assumed_levels:
        print("model: the preset has no gain levels or the window no gain comparators, so the model places "
              "the gain comparators itself (at Vp - 0.1 V and Vp + 0.15 V, or at the preset's levels)", flush=True)

    # Hold runs with the logic's trim table
    table = hold.read_trim_table()
    print(f"model: trim table from rtl/yc_pkg.sv: below {table['below']}, between {table['between']}, "
          f"above {table['above']}", flush=True)
    runs = hold.hold_runs(parameters, table, report=lambda line: print(f"model: {line}", flush=True))
    hold.save_runs(runs, folder / hold.RUNS_FILE, f"hold runs on the {parameters.source}")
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

    # The model bench holds one of signoff's bench places at each corner for as long as it runs, and the
    # block benches queue for those places, so it runs at the block benches' level, below the loop's.
    return bench()


if __name__ == "__main__":
    sys.exit(spicerun.bench_main("model", main))
