"""Reference spur bench"""

import itertools
import math
import os
import sys
from pathlib import Path

import numpy as np

from model import spicerun, vco_bench, waveform

F_REF = 125e6
PERIOD = 1.0 / F_REF
F_TARGET = 4.0e9
SEARCH_CODES = tuple(range(16))
SEARCH_GRID = (0.75, 1.05)
LOCK_CENTRE = 0.9
# The bank stepped by 37 to 47 MHz a code at tt, ss and ff. The step only aims the code search's second
# run, so a wrong value costs runs and never changes the code picked.
BAND_STEP = 42e6
GAIN_HALF_SPAN = 0.1
SEARCH_SKEWS = (-30e-12, 30e-12)
SEARCH_CYCLES = 4
SEARCH_ITERATIONS = 8
SKEW_LIMIT = 3.5e-9
CHARGE_TOLERANCE = 0.2e-15
# The ripple is read over the last two cycles of the search run that meets the tolerance, the cycles its
# charge covers. At tt, ss and ff this read within 0.02 dB of the last eight cycles of a 14-cycle run, and
# at tt four cycles moved the charge by 0.02 fC from five.
FOURIER_CYCLES = 2
STEP = 2e-12
# A tight reltol holds the step near the pulses: at tt, 20 ps at 1e-5 gave the spur within 0.01 dB and
# the lock skew within 0.05 ps of a fixed 2 ps step, in less than half the time. Between the pulses the
# step then runs at its limit, and 100 ps moved the charge by 0.005 fC at tt and 0.07 fC at ss from 20 ps,
# in 40% fewer points. A reltol of 1e-4 moved the charge by 0.36 fC at tt.
MAX_STEP = 100e-12
RELTOL = 1e-5
FIRST_EDGE = 4e-9
RESAMPLE = 4000


def ripple_amplitude(t, v, f_ref, cycles, stop=None):
    """Amplitude of the f_ref component of v over the last whole cycles before stop.

    A straight line is removed first, so that a slow drift of the control voltage does
    not leak into the reference bin.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise ValueError("time and voltage must be matching 1-D arrays of 2 points or more")
    if not np.all(np.isfinite(v)):
        raise ValueError("the waveform holds a non-finite value")
    if f_ref <= 0 or cycles < 1 or cycles != int(cycles):
        raise ValueError(f"bad window: {cycles} cycles at {f_ref} Hz")
    stop = t[-1] if stop is None else stop
    start = stop - cycles / f_ref
    if start < t[0] - 1e-15 or stop > t[-1] + 1e-15:
        raise ValueError(f"window {start:.4e} to {stop:.4e} s is outside the waveform "
                         f"({t[0]:.4e} to {t[-1]:.4e} s)")

    # Resample whole cycles
    count = int(cycles) * RESAMPLE
    grid = start + np.arange(count) * (stop - start) / count
    samples = np.interp(grid, t, v)

    # Remove the drift
    # The line goes through the cycle means, which hold no periodic content, so it takes
    # nothing from the reference or its harmonics.
    means = samples.reshape(int(cycles), RESAMPLE).mean(axis=1)
    centres = (np.arange(int(cycles)) + 0.5) / f_ref
    slope, offset = np.polyfit(centres, means, 1) if cycles > 1 else (0.0, means[0])
    samples = samples - (offset + slope * (grid - start))

    # Take the reference bin
    phase = 2 * np.pi * f_ref * (grid - start)
    component = 2.0 / count * np.sum(samples * np.exp(-1j * phase))
    return float(abs(component))


def spur_dbc(gain_hz_per_v, amplitude_v, f_ref):
    """Narrowband FM sideband of a ripple of amplitude_v at f_ref, in dBc."""
    if gain_hz_per_v <= 0 or f_ref <= 0:
        raise ValueError(f"gain {gain_hz_per_v} Hz/V and f_ref {f_ref} Hz must be positive")
    if amplitude_v <= 0:
        raise ValueError(f"ripple amplitude {amplitude_v} V gives no spur level")
    return 20 * math.log10(gain_hz_per_v * amplitude_v / (2 * f_ref))


class NoLockPoint(RuntimeError):
    """No skew within the search range leaves the pump without net charge."""


def zero_crossing(first, second):
    """Skew at which the charge per cycle, linear between two (skew, charge) runs, is zero."""
    (skew_a, charge_a), (skew_b, charge_b) = first, second
    if charge_a == charge_b:
        raise ValueError(f"equal charge {charge_a:.3e} C at {skew_a:.3e} and {skew_b:.3e} s")
    return skew_a - charge_a * (skew_b - skew_a) / (charge_b - charge_a)


def find_lock_skew(measure, skews=SEARCH_SKEWS, limit=SKEW_LIMIT, tolerance=CHARGE_TOLERANCE,
                   iterations=SEARCH_ITERATIONS):
    """Return (skew, charge) with |charge| under tolerance, for a charge that falls with skew.

    The first pair runs side by side. The search widens in steps of two from it until the charge changes sign,
    then closes in by false position.
    """
    low, high = sorted(skews)
    charge_low, charge_high = spicerun.side_by_side([(measure, (low,)), (measure, (high,))])

    # Widen until the zero is bracketed
    while charge_low * charge_high > 0:
        if charge_low < 0 and charge_high < 0:
            if low <= -limit:
                raise NoLockPoint(f"no lock point, the charge stays negative down to {low * 1e12:.0f} ps")
            high, charge_high = low, charge_low
            low = max(2 * low, -limit)
            charge_low = measure(low)
        else:
            if high >= limit:
                raise NoLockPoint(f"no lock point, the charge stays positive up to {high * 1e12:.0f} ps")
            low, charge_low = high, charge_high
            high = min(2 * high, limit)
            charge_high = measure(high)
    if charge_low < charge_high:
        raise RuntimeError(f"charge rises with skew, {charge_low:.3e} C at {low:.3e} s "
                           f"and {charge_high:.3e} C at {high:.3e} s")
    best = min(((low, charge_low), (high, charge_high)), key=lambda run: abs(run[1]))

    # Close in by false position, halving a stale end's weight
    weight_low = weight_high = 1.0
    for _ in range(iterations):
        if abs(best[1]) < tolerance:
            return best
        skew = zero_crossing((low, weight_low * charge_low), (high, weight_high * charge_high))
        charge = measure(skew)
        if abs(charge) < abs(best[1]):
            best = (skew, charge)
        if charge > 0:
            low, charge_low, weight_low = skew, charge, 1.0
            weight_high /= 2
        else:
            high, charge_high, weight_high = skew, charge, 1.0
            weight_low /= 2
    if abs(best[1]) >= tolerance:
        raise RuntimeError(f"no skew within {tolerance * 1e15:.2f} fC a cycle; "
                           f"best {best[1] * 1e15:.3f} fC at {best[0] * 1e12:.2f} ps")
    return best


def lock_deck(header, netlist, code, vlock, skew, cycles, wave=None):
    """Detector, pump and filter held near lock, with the bank's varactor behind the filter's R3."""
    # Measure whole cycles between pulses, after the first two
    stop = FIRST_EDGE + (cycles - 0.5) * PERIOD
    charge_from = FIRST_EDGE + 1.5 * PERIOD
    charge_cycles = cycles - 2
    lines = [
        "* detector, pump and filter near lock",
        f'.include "{header}"',
        f'.include "{netlist}"',
        "",
        "* supply and pump reference",
        "vdd vdd 0 {vdd}",
        "xbias vdd 0 nbias pbias icp ipre yc_bias",
        "xpre ipre ipre 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        "",
        "* reference and feedback through 50 ohm, the feedback late by the skew",
        f"vref refp 0 pulse(0 {{vdd}} {FIRST_EDGE:.6g} 200p 200p 3.8n {PERIOD:.6g})",
        "rref refp ref 50",
        f"vfb fbp 0 pulse(0 {{vdd}} {FIRST_EDGE + skew:.6g} 200p 200p 3.8n {PERIOD:.6g})",
        "rfb fbp fb 50",
        "ven en 0 {vdd}",
        "",
        "* loop wiring: the detector's up drives the pump's dn",
        "xpfd vdd 0 ref fb en up upb dn dnb yc_pfd",
        "xcp vdd 0 dn dnb up upb out icp 0 0 0 0 yc_cp",
        "vam out vctl 0",
        "xlpf vctl vc1 vwell 0 yc_lpf",
        "",
        "* bank at the tank's common mode, its varactor on the filter's wells port as in yc_pll",
        "vtp tank_p 0 0.8",
        "vtn tank_n 0 0.8",
    ]
    lines += [f"vb{bit} b{bit} 0 {{{code >> bit & 1}*vdd}}" for bit in range(4)]
    lines += [
        "xbank tank_p tank_n vwell b0 b1 b2 b3 vdd 0 yc_bank",
        "",
        f".ic v(vctl)={vlock:.6g} v(vc1)={vlock:.6g} v(vwell)={vlock:.6g}",
        f".options method=trap reltol={RELTOL:g}",
        "",
        ".control",
        "set num_threads=1",
        "set numdgt=12",
        f"tran {STEP:.6g} {stop:.6g} 0 {MAX_STEP:.6g}",
        f"meas tran charge integ i(vam) from={charge_from:.6g} to={stop:.6g}",
        f"let charge_per_cycle = charge / {charge_cycles}",
        "print charge_per_cycle",
    ]
    # Record the wells, which tune the oscillator from behind R3
    if wave is not None:
        lines.append(f"wrdata {wave} v(vwell)")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def net_charge(folder, name, code, vlock, skew, cycles, wave=None):
    header, netlist = spicerun.header_and_netlist()
    deck = lock_deck(header, netlist, code, vlock, skew, cycles, wave)
    log = spicerun.run(deck, folder, name)
    return spicerun.measures(log, "charge_per_cycle")["charge_per_cycle"]


def excess_at_centre(voltages, frequencies, target=F_TARGET, centre=LOCK_CENTRE):
    """Frequency above target at centre on the line through two runs of one code, and the line's slope."""
    (v0, v1), (f0, f1) = voltages, frequencies
    if v0 == v1 or not all(math.isfinite(value) for value in (v0, v1, f0, f1)):
        raise ValueError(f"runs of {f0:.6g} Hz at {v0} V and {f1:.6g} Hz at {v1} V give no line")
    slope = (f1 - f0) / (v1 - v0)
    return f0 + slope * (centre - v0) - target, slope


def next_code_index(excesses, low, high, band_step=BAND_STEP):
    """Index of the next code to run, strictly between the bracket's ends low and high.

    excesses maps each index run so far to its frequency above target at the centre voltage, which falls
    along the codes. After one run the search steps by that excess over a nominal band step, and after
    that it goes where the line through the two runs nearest target puts it.
    """
    if not excesses or high - low < 2:
        raise ValueError(f"no code left between indices {low} and {high}")
    if len(excesses) == 1:
        ((index, excess),) = excesses.items()
        guess = index + excess / band_step
    else:
        first, second = sorted(excesses, key=lambda index: abs(excesses[index]))[:2]
        span = excesses[second] - excesses[first]
        guess = (low + high) / 2 if span == 0 else first - excesses[first] * (second - first) / span
    return int(min(max(round(guess), low + 1), high - 1))


def search_code(measure, codes=SEARCH_CODES, grid=SEARCH_GRID, target=F_TARGET, centre=LOCK_CENTRE):
    """Table of the codes run on grid, the code whose lock voltage lies nearest centre and that voltage.

    A lower code runs faster, so the lock voltage moves one way along the codes and the nearest code is one
    of the two that straddle centre: the last code that runs above target at centre and the first that
    does not. The search runs both of them, so lock_code picks from its table what it would pick from every
    code's. measure takes [(code, vctl)] and returns {(code, vctl): Hz}.
    """
    table = {}
    excesses = {}
    signs = set()
    low, high = -1, len(codes)
    index = (low + high) // 2
    while True:
        code = codes[index]
        table.update(measure([(code, vctl) for vctl in grid]))
        excess, slope = excess_at_centre(grid, [table[(code, vctl)] for vctl in grid], target, centre)
        signs.add(slope > 0)
        if len(signs) > 1 or slope == 0:
            raise RuntimeError(f"the oscillator's gain is flat or changes sign between codes, at code {code}")
        excesses[index] = excess
        if excess > 0:
            low = index
        else:
            high = index
        if high - low < 2:
            break
        index = next_code_index(excesses, low, high)
    code, guess = vco_bench.lock_code(table, target, centre)
    return table, code, guess


def oscillator_lock(folder):
    """Code, lock voltage and gain at 4 GHz, from the oscillator's own runs."""
    def measure(points):
        table = vco_bench.measure_frequencies(folder, points)
        print("spur: " + ", ".join(f"code {code} at {vctl:.2f} V runs at {table[(code, vctl)] / 1e9:.4f} GHz"
                                   for code, vctl in points), flush=True)
        return table

    _, code, guess = search_code(measure)
    voltages = (guess - GAIN_HALF_SPAN, guess + GAIN_HALF_SPAN)
    local = vco_bench.measure_frequencies(folder, [(code, vctl) for vctl in voltages])
    frequencies = [local[(code, vctl)] for vctl in voltages]
    vlock = vco_bench.crossing_voltage(voltages, frequencies, F_TARGET) \
        if min(frequencies) <= F_TARGET <= max(frequencies) else guess
    gain = abs(frequencies[1] - frequencies[0]) / (voltages[1] - voltages[0])
    return code, vlock, gain


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    # signoff starts the loop bench only after the benches of the rows before it, this one among them,
    # so its runs take free cores first, as the loop's do
    spicerun.take_slots_first()
    print(f"spur: corner {os.environ.get('SIGNOFF_CORNER', 'unknown')}, "
          f"{os.environ.get('SIGNOFF_VDD', '?')} V, {os.environ.get('SIGNOFF_TEMP', '?')} C", flush=True)

    # Lock point and gain of the oscillator
    print("spur: measuring the oscillator near 4 GHz", flush=True)
    code, vlock, gain = oscillator_lock(folder)
    print(f"spur: code {code} locks at {vlock:.4f} V, K {gain / 1e6:.1f} MHz/V", flush=True)

    # Search the skew that leaves no net charge
    # The first pair runs side by side, so each run takes its number from one counter and prints in one write.
    # Every run keeps its waveform, and the run that the search ends on is the judged one.
    numbers = itertools.count()
    runs = {}

    def measure(skew):
        name = f"search{next(numbers)}"
        charge = net_charge(folder, name, code, vlock, skew, SEARCH_CYCLES, wave=f"{name}.txt")
        runs[skew] = (charge, folder / f"{name}.txt")
        print(f"spur: skew {skew * 1e12:.2f} ps gives {charge * 1e15:.3f} fC a cycle\n", end="", flush=True)
        return charge

    # A pump that cannot balance leaves the loop unlocked, so the spur has no value and the row fails
    try:
        skew, _ = find_lock_skew(measure)
    except NoLockPoint as error:
        print(f"spur: {error}; the loop cannot lock", flush=True)
        print(f"lock_v = {vlock:.4f}")
        print(f"k_mhz_per_v = {gain / 1e6:.2f}")
        print("spur_dbc = nan")
        return 0

    # Take the ripple of the judged run
    residual, wave = runs[skew]
    print(f"spur: ripple of the run at {skew * 1e12:.2f} ps, from {wave.name}", flush=True)
    time, (vctl,) = waveform.read_wrdata(wave, 1)
    amplitude = ripple_amplitude(time, vctl, F_REF, FOURIER_CYCLES)
    print(f"offset_ps = {skew * 1e12:.3f}")
    print(f"residual_fc = {residual * 1e15:.4f}")
    print(f"lock_v = {vlock:.4f}")
    print(f"k_mhz_per_v = {gain / 1e6:.2f}")
    print(f"ripple_mv = {amplitude * 1e3:.5f}")
    print(f"spur_dbc = {spur_dbc(gain, amplitude, F_REF):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(spicerun.bench_main("spur", main))
