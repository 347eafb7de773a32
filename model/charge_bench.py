"""Charge linearity bench"""

import os
import sys
from pathlib import Path

from model import charge, hold, spicerun

VCTL = 0.9
# The lock point moves over the window while the trim stays, so the slope is also read at its ends
WINDOW_ENDS = (0.45, 1.35)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])
    temperature = float(os.environ["SIGNOFF_TEMP"])
    header, netlist = spicerun.header_and_netlist()
    trims = sorted(set(hold.read_trim_table().values()))
    print(f"charge: corner {os.environ.get('SIGNOFF_CORNER', 'unknown')}, {vdd} V, {temperature:g} C, "
          f"trims {trims}, vctl {VCTL} V", flush=True)

    # Run every trim's DC and charge decks side by side
    skews = charge.row_skews()
    jobs = []
    for trim in trims:
        jobs.append((charge.run_dc, (header, netlist, folder, f"dc_{trim + 8}", vdd, trim, VCTL)))
        jobs.append((charge.run_charge, (header, netlist, folder, f"charge_{trim + 8}", vdd, trim, VCTL, skews)))

    # Only the slope's skews at the window's ends
    for trim in trims:
        for vctl in WINDOW_ENDS:
            jobs.append((charge.run_charge, (header, netlist, folder, f"slope_{trim + 8}_{vctl * 100:.0f}", vdd,
                                             trim, vctl, charge.FINE_SKEWS)))
    results = spicerun.side_by_side(jobs)
    ends = iter(results[2 * len(trims):])

    # Judge each trim
    for index, trim in enumerate(trims):
        (source, sink), (port_skews, charges) = results[2 * index], results[2 * index + 1]
        current = 0.5 * (source + sink)
        s0, ratios, slope_ratio = charge.linearity(port_skews, charges, current)
        print(f"charge: trim {trim}: source {source * 1e6:.1f} uA, sink {sink * 1e6:.1f} uA, "
              f"zero-charge skew {s0 * 1e12:+.2f} ps", flush=True)
        for skew, value in zip(port_skews, charges):
            print(f"charge: trim {trim}: {skew * 1e12:+8.2f} ps {value * 1e15:+9.3f} fC")
        for offset, ratio in zip(charge.ROW_OFFSETS, ratios):
            print(f"charge: trim {trim}: s0 {offset * 1e12:+.0f} ps gives {ratio:.4f} of I (s - s0)")
            print(f"charge_ratio = {ratio:.4f}")
        print(f"charge_slope_ratio = {slope_ratio:.4f}")
        print(f"charge_zero_skew_ps = {s0 * 1e12:.3f}", flush=True)

        # Slope at the window's ends against 0.9 V
        middle = charge.slope(port_skews, charges, s0)
        for vctl in WINDOW_ENDS:
            ratio = charge.window_ratio(*next(ends), middle)
            print(f"charge: trim {trim}: slope near lock at {vctl} V is {ratio:.4f} of that at {VCTL} V")
            print(f"charge_slope_window_ratio = {ratio:.4f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(spicerun.bench_main("charge", main))
