"""Charge slope at every trim code"""

import os
import sys
import time
from pathlib import Path

from model import params, spicerun

PARALLEL = 2
PARALLEL_VARIABLE = "PLACEMENT_PARALLEL"


def parallel():
    """Charge runs at once, from PLACEMENT_PARALLEL or PARALLEL."""
    text = os.environ.get(PARALLEL_VARIABLE, "").strip()
    if not text:
        return PARALLEL
    if not text.isdigit() or int(text) < 1:
        raise ValueError(f"{PARALLEL_VARIABLE} = {text!r} is not a positive whole number")
    return int(text)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    runs = parallel()
    print(f"placement: corner {corner}, charge at every trim code, {runs} charge runs at once", flush=True)
    started = time.monotonic()

    # Measure the corner with the charge at every trim
    parameters = params.measure(folder, trims=params.TRIMS, parallel=runs)
    path = folder / f"loop_{corner}.json"
    parameters.save(path)
    print(f"placement: parameters saved in {path} after {time.monotonic() - started:.0f} s", flush=True)

    # Report the slope against the DC current
    vctl = parameters.charge["vctl"]
    for trim in params.TRIMS:
        for end in parameters.charge["temperatures"]:
            source, sink = parameters.pump_currents(trim, vctl, end)
            slope = parameters.slope(trim, vctl, end)
            print(f"placement: trim {trim:+d} at {end:g} C: DC {0.5 * (source + sink) * 1e6:.1f} uA, "
                  f"slope {slope * 1e6:.1f} uA at {parameters.zero_skew(trim, end) * 1e12:+.2f} ps", flush=True)
            print(f"slope_ratio = {slope / (0.5 * (source + sink)):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(spicerun.bench_main("placement", main))
