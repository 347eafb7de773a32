"""Bank switch settling bench"""

import os
import sys
from pathlib import Path

import numpy as np

from model import spicerun, t1_bench

BITS = (0, 1, 2, 3)
BANK = "xvco.xbank"
VCTL = 0.9
STEP = 5e-12
ON_AT = 40e-9
OFF_AT = 240e-9
STOP = 560e-9
EDGE = 100e-12
BAND = 10e-3
# The settled level is the mean of the last 30 ns of each phase. Over the 30 ns before that the
# level must hold within DRIFT, or else the phase is too short to tell where the node settles.
TAIL = 30e-9
DRIFT = 0.5e-3


def node_names():
    """Channel nodes of every bit, as the deck writes them."""
    return [f"v({BANK}.sw_{side}{bit})" for bit in BITS for side in ("p", "n")]


def switched_lines(lines):
    """Oscillator lines with every bit's source stepping on at ON_AT and off at OFF_AT."""
    found = [index for index, line in enumerate(lines) if line.startswith("vb")]
    expected = [f"vb{bit} b{bit} 0 {{bit{bit}*vdd}}" for bit in BITS]
    if [lines[index] for index in found] != expected:
        raise RuntimeError("the oscillator lines no longer drive the bits from vb0 to vb3")
    wave = (f"pwl(0 0 {ON_AT:.6e} 0 {ON_AT + EDGE:.6e} {{vdd}} "
            f"{OFF_AT:.6e} {{vdd}} {OFF_AT + EDGE:.6e} 0)")
    switched = list(lines)
    for bit, index in zip(BITS, found):
        switched[index] = f"vb{bit} b{bit} 0 {wave}"
    return switched


def settle_deck(header, netlist, wave, temperature=None):
    """yc_vco at code 0 switched to code 15 and back, the tank and channel nodes written to the file wave."""
    names = ["v(tank_p)", "v(tank_n)"] + node_names()
    lines = ["* bank switch settling"] + switched_lines(t1_bench.started_lines(header, netlist, temperature)) + [
        f"vctl vctl 0 {VCTL:.6g}",
        ".control",
        "set num_threads=1",
        "set numdgt=10",
        "save " + " ".join(names + ["v(xvco.ctap)"]),
    ]
    lines += t1_bench.probe_lines("ctap_run")
    lines += [
        "reset",
        f"tran {STEP:.6g} {STOP:.6e} 0 {STEP:.6g}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {wave} " + " ".join(names),
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def read_wave(path, names):
    """{name: array} with "time", from a wrdata file whose first line holds the names."""
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"{path}: no such file")
    with open(path) as handle:
        found = handle.readline().split()
        if found != ["time"] + list(names):
            raise RuntimeError(f"{path}: columns {' '.join(found) or 'none'}, expected time {' '.join(names)}")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise RuntimeError(f"{path}: {error}") from error
    if data.shape[1] != len(found) or data.shape[0] < 4:
        raise RuntimeError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise RuntimeError(f"{path}: time does not rise or a value is not finite")
    return {name: data[:, index] for index, name in enumerate(found)}


def rising_crossings(time, value):
    """Rising zero crossings of value, interpolated linearly."""
    index = np.flatnonzero((value[:-1] < 0) & (value[1:] >= 0))
    share = -value[index] / (value[index + 1] - value[index])
    return time[index] + share * (time[index + 1] - time[index])


def period_means(time, value, crossings):
    """(end of each period, mean of value over it) between successive crossings."""
    if len(crossings) < 2:
        raise ValueError(f"{len(crossings)} crossings give no full period")
    integral = np.concatenate(([0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)))
    area = np.interp(crossings, time, integral)
    return crossings[1:], np.diff(area) / np.diff(crossings)


def settle_time(ends, means, edge, stop, band=BAND, tail=TAIL, drift=DRIFT):
    """(time from edge until the period means stay within band of their settled level, the level).

    The level is the mean over the last tail before stop, and the tail before it must agree within drift.
    """
    inside = (ends > edge) & (ends <= stop)
    ends, means = ends[inside], means[inside]
    last = ends > stop - tail
    before = (ends > stop - 2 * tail) & ~last
    if not last.any() or not before.any():
        raise ValueError(f"no full period in the last {2 * tail * 1e9:.0f} ns before {stop * 1e9:.1f} ns")
    level = means[last].mean()
    if abs(means[before].mean() - level) > drift:
        raise ValueError(f"the level still moves by {1e3 * (level - means[before].mean()):+.1f} mV "
                         f"over the last {tail * 1e9:.0f} ns before {stop * 1e9:.1f} ns")
    outside = np.flatnonzero(np.abs(means - level) > band)
    if len(outside) == 0:
        return 0.0, level
    if outside[-1] + 1 >= len(ends):
        raise ValueError("the last period lies outside the band")
    return ends[outside[-1]] - edge, level


def worst(times):
    """(name, time) of the longest among {name: time}."""
    if not times:
        raise ValueError("no node was measured")
    name = max(times, key=lambda key: times[key])
    return name, times[name]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist = spicerun.header_and_netlist()
    print(f"settling: corner {os.environ.get('SIGNOFF_CORNER', 'unknown')}, "
          f"{os.environ.get('SIGNOFF_VDD', '?')} V, {os.environ.get('SIGNOFF_TEMP', '?')} C", flush=True)

    # Run code 0 to 15 and back
    wave = "settle_wave.txt"
    (folder / wave).unlink(missing_ok=True)
    print(f"settling: every bit on at {ON_AT * 1e9:g} ns and off at {OFF_AT * 1e9:g} ns, vctl {VCTL} V", flush=True)
    log = spicerun.run(settle_deck(header, netlist, wave), folder, "settle")
    t1_bench.check_start(spicerun.measures(log), "ctap_run")
    names = ["v(tank_p)", "v(tank_n)"] + node_names()
    data = read_wave(folder / wave, names)

    # Settle each node after each edge
    time = data["time"]
    crossings = rising_crossings(time, data["v(tank_p)"] - data["v(tank_n)"])
    times = {}
    for edge, stop, state in ((ON_AT, OFF_AT, "on"), (OFF_AT, STOP, "off")):
        for name in node_names():
            ends, means = period_means(time, data[name], crossings)
            settle, level = settle_time(ends, means, edge, stop)
            times[f"{name} {state}"] = settle
            print(f"settling: {name} switched {state}, {settle * 1e9:.1f} ns to within "
                  f"{BAND * 1e3:g} mV of {level:.4f} V", flush=True)

    # Report the worst
    name, settle = worst(times)
    print(f"settling: worst is {name}", flush=True)
    print(f"settle_us = {settle * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(spicerun.bench_main("settling", main))
