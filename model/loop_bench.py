"""Closed loop on transistors"""

import contextlib
import math
import os
import signal
import subprocess
import sys
import time as clock
from pathlib import Path

import numpy as np
from scipy.optimize import minimize_scalar

from model import charge, hold, params, spicerun, vco_bench, waveform
from model.params import instance

ROOT = Path(__file__).resolve().parent.parent
F_REF = 125e6
PERIOD = 1 / F_REF
F_TARGET = 32 * F_REF
STEP = 5e-12
LATE = 300e-12
EDGE = 200e-12
HOLD = 64e-9
SETTLING_CYCLES = 120
SETTLED_CYCLES = 16
KICK = 14e-3
RELTOL = 5e-5

# ngspice falls back on a transient operating point when gmin and source stepping fail, as they do at
# ff on the drawn bank. Its default 10 us in 100 ns steps ran for over 30 minutes on the oscillating
# tank, so it is bounded to 100 ns in 1 ns steps, which settles the bias before the run starts.
OPTRAN = "optran 1 1 1 1n 100n 0"
GATES = tuple(f"xpll.{gate}" for gate in vco_bench.GATES)
FILTER_NODE = "xpll.vc1"
WELL_NODE = "xpll.vwell"
OSCILLATOR_STOP = 5.2e-9
OSCILLATOR_SETTLE = 3e-9
OSCILLATOR_RISES = 8
SEARCH_OFFSET = 0.05
COARSE_GRID = (0.3, 0.6, 0.9, 1.2, 1.5)
FINE_SPAN = 0.03
GAIN_RANGE = (0.25, 4.0)
LOCK_SPAN = 60e-12
RIPPLE_SPAN = 2e-9
RIPPLE_HARMONICS = (2, 4)
RIPPLE_BAND = F_REF / 2
RIPPLE_GRID = 2.5e-12
START_ERROR = "LOOP_START_ERROR_MV"
# The judged cycles start where the model's own trajectory has come within TAIL_LIMIT of its settled
# error, which a model run MODEL_SETTLE_RUNS times the transistor run's length gives.
TAIL_LIMIT = 1e-12
MODEL_SETTLE_RUNS = 5
SETTLED_AIM = 12e-12
TRIM_PACKAGE = ROOT / "rtl" / "yc_pkg.sv"


def subckt_ports(path, cell):
    """Port names of cell from its .subckt line in path, continuation lines included."""
    return params.subckt_ports(Path(path).read_text(), cell)


def preset_voltage(folder, vdd):
    """Vp(T) from the bias and the preset at this corner, with the filter as its load."""
    header, netlist = spicerun.header_and_netlist()
    connections = {"vdd": "vdd", "vss": "0", "en": "vdd", "vctl": "vctl", "ibias": "ibias_pre",
                   "level_low": "level_low", "level_high": "level_high", "vc1": "vc1"}
    preset = instance("xpreset", "yc_preset", subckt_ports(netlist, "yc_preset"), connections)
    deck = f"""* preset voltage
.include "{header}"
.include "{netlist}"
vdd vdd 0 {vdd}
xbias vdd 0 nbias pbias ibias_cp ibias_pre yc_bias
xcpload ibias_cp ibias_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
{preset}
xlpf vctl vc1 vwell 0 yc_lpf
.control
set num_threads=1
op
let vp_v = v(vctl)
print vp_v
quit
.endc
.end
"""
    log = spicerun.run(deck, folder, "preset")
    return spicerun.measures(log, required=["vp_v"])["vp_v"]


def trim_table(path=None):
    """The logic's reset trim table {outcome: signed code}, which the bench must have."""
    path = Path(TRIM_PACKAGE if path is None else path)
    if not path.is_file():
        raise RuntimeError(f"{path}: no trim table, although yc_pll has gain comparators")
    return hold.read_trim_table(path)


def trim_bits(code):
    """t0..t3 of a signed 4-bit trim code, t3 weighing -8."""
    if int(code) != code or not -8 <= code <= 7:
        raise ValueError(f"trim code {code!r} is not a signed 4-bit number")
    return [int(code) >> bit & 1 for bit in range(4)]


def gmin_steps(process=None):
    """The options' tail that skips gmin stepping where it never finds the operating point.

    At ff both gmin stepping methods failed on every loop deck, taking 7 s a run before source stepping
    found the same operating point. At tt source stepping alone fell back on the transient operating point.
    The option takes effect in the oscillator runs of the band search and the start, whose logs show no
    gmin stepping, but the probes and the main run still step gmin.
    """
    process = os.environ.get("SIGNOFF_PROCESS", "") if process is None else process
    return " gminsteps=0" if process == "ff" else ""


def level_netlist(vdd, reference, enable, bits=("b0", "b1", "b2", "b3"), trim=0):
    """The IP at its loop level with the bench's sources and next-stage loads, the pump trim held at trim."""
    header, netlist = spicerun.header_and_netlist()
    ports = subckt_ports(ROOT / "spice" / "yc_pll.spice", "yc_pll")
    connections = {"vdd": "vdd", "vss": "0", "ref_in": "ref", "pump_en": "pump_en", "preset": "0",
                   "t0": "t0", "t1": "t1", "t2": "t2", "t3": "t3"}
    connections.update({f"b{index}": bit for index, bit in enumerate(bits)})
    outputs = [port for port in ("fb", "hi", "lo", "gain_low", "gain_high") if port in ports]
    connections.update({port: port for port in ["clk_p", "clk_n"] + outputs})
    pll = instance("xpll", "yc_pll", ports, connections)
    loads = "\n".join(f"clogic_{port} {port} 0 2f" for port in outputs)
    trims = "\n".join(f"vt{bit} t{bit} 0 {vdd * level:g}" for bit, level in enumerate(trim_bits(trim)))
    return f"""* yardclock loop
.include "{header}"
.include "{netlist}"
.include "{ROOT}/spice/yc_vco.spice"
.include "{ROOT}/spice/yc_pll.spice"

* supply and reference through 50 ohm
vdd vdd 0 {vdd}
vref refsrc 0 {reference}
rref refsrc ref 50
ven ensrc 0 {enable}
ren ensrc pump_en 1k
{trims}
{pll}

* next stages: pad driver inputs and logic inputs
cpad_p clk_p 0 100f
cpad_n clk_n 0 100f
{loads}

* Start the tank with one current kick.
* A differential .ic would drive a large DC current into the coil at t = 0.
ikick xpll.tank_p xpll.tank_n pulse(0 {KICK:g} 0 10p 10p 40p 1)

* At ff on the drawn bank the operating point failed through gmin and source stepping and then hung,
* with the coil's tap held by an .ic, at 1 Tohm of shunt or at the default gmin. The tap starts at its
* operating point, and 10 Gohm to ground on every node and across every junction (under 0.2 nA each)
* lets the operating point converge. Source stepping still ran out of iterations at ff for some
* control voltages, and the transient fallback then ignores the .ic lines, so its limits are raised.
* Each step's Newton solution stops within reltol on the same side of the varactor's sharply bent
* charge, so the error adds up while the tank runs. At the default 1e-3 one varactor section charged
* a floating 100 pF at 0.25 uA at ss, which the pump had to cancel, against 0.042 uA at 5e-5
* (make varactor-drift).
.options method=trap rshunt=1e10 gmin=1e-10 itl1=1000 itl2=500 reltol={RELTOL:g} klu{gmin_steps()}
"""


def oscillator_deck(vdd, points, gate_start=0.0):
    """Free-running oscillator of the loop deck at each (code, vctl), pump and reference held off."""
    gates = " ".join(f"v({gate})={gate_start:.5f}" for gate in GATES)
    lines = [
        level_netlist(vdd, "0", "0"),
        "* bench control voltage and band",
        "* The source holds the filter's capacitor node, so that vctl keeps its own ripple and the",
        "* pump's off-state current as in the loop run. Each run is placed at its measured mean vctl.",
        ".param bit0=0 bit1=0 bit2=0 bit3=0 vctl_v=0.9",
        f"vhold {FILTER_NODE} 0 {{vctl_v}}",
        "vb0 b0 0 {bit0*vdd}",
        "vb1 b1 0 {bit1*vdd}",
        "vb2 b2 0 {bit2*vdd}",
        "vb3 b3 0 {bit3*vdd}",
        f".ic {gates}",
        f".save v(xpll.tank_p) v(xpll.tank_n) v(xpll.vctl) v({GATES[0]}) v({GATES[1]})",
        ".control",
        "set num_threads=1",
        "set numdgt=12",
        OPTRAN,
    ]
    timing = (OSCILLATOR_SETTLE, OSCILLATOR_STOP, OSCILLATOR_RISES)
    for index, (code, vctl) in enumerate(points):
        lines += vco_bench.point_lines(index, code, vctl, STEP, timing, prefix="xpll.")
        lines += [
            f"meas tran vctl_{index} avg v(xpll.vctl) from={OSCILLATOR_SETTLE:.6g} to={OSCILLATOR_STOP:.6g}",
            f"echo point {index + 1} of {len(points)} done",
        ]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def oscillator_rows(figures, points):
    """[(mean vctl, gate offset, f)] for each point, in order, from the session's figures.

    The frequency and swing checks are the VCO bench's, so a ring-down fails here too.
    """
    measured = vco_bench.parse_points(figures, points)
    rows = []
    for index, ((code, vctl), row) in enumerate(zip(points, measured)):
        name = f"vctl_{index}"
        if name not in figures:
            raise RuntimeError(f"code {code} at {vctl} V: no {name} in the log")
        if abs(figures[name] - vctl) > 0.1:
            raise RuntimeError(f"code {code}: vctl sat at {figures[name]:.4f} V, not near {vctl} V")
        rows.append((figures[name], row[1], row[2]))
    return rows


def run_oscillator(folder, vdd, points, name, gate_start=0.0):
    """Rows of the points, each run in an ngspice session of its own (name_0, name_1, ...), side by side."""
    def one(index, point):
        log = spicerun.run(oscillator_deck(vdd, [point], gate_start), folder, f"{name}_{index}")
        return oscillator_rows(spicerun.measures(log), [point])[0]

    return spicerun.side_by_side([(one, (index, point)) for index, point in enumerate(points)])


def settled_frequency(rows, at):
    """Frequency of the settled oscillator at the control voltage at, from runs placed by their gate offset."""
    return vco_bench.interpolate(*vco_bench.settled_curve(rows), at)


def searched_band(folder, vdd, vp):
    """The code that the band search keeps, the highest code still fast at Vp from code 8 down by halves,
    and the runs of every trial code {code: rows}."""
    code = 0
    trials = {}
    for bit in (8, 4, 2, 1):
        trial = code | bit
        rows = run_oscillator(folder, vdd, [(trial, vp), (trial, vp + SEARCH_OFFSET)], f"search_{trial}")
        trials[trial] = rows
        frequency = settled_frequency(rows, vp)
        print(f"loop: search code {trial} runs at {frequency / 1e9:.4f} GHz at Vp", flush=True)
        if frequency >= F_TARGET:
            code = trial
    return code, trials


def line_crossing(voltages, frequencies, target):
    """The voltage at which the straight line through two (vctl, f) points reaches target."""
    (v0, v1), (f0, f1) = voltages, frequencies
    if f0 == f1 or v0 == v1:
        raise ValueError(f"the points ({v0}, {f0}) and ({v1}, {f1}) set no slope")
    return v0 + (target - f0) * (v1 - v0) / (f1 - f0)


def start_sag(points, rows):
    """Mean of the held filter voltage less the measured mean vctl over oscillator runs."""
    if not points or len(points) != len(rows):
        raise ValueError(f"{len(points)} points and {len(rows)} runs do not pair up")
    return float(np.mean([vctl - row[0] for (_, vctl), row in zip(points, rows)]))


def first_guess(rows, target=F_TARGET):
    """The crossing of target on the straight line through two oscillator runs, each placed at its
    settled control voltage, and the gate offset there from the runs' mean vctl."""
    if len(rows) != 2:
        raise ValueError(f"a first guess needs 2 runs, got {len(rows)}")
    placed = [vctl - offset for vctl, offset, _ in rows]
    guess = line_crossing(placed, [frequency for *_, frequency in rows], target)
    kick = float(np.interp(guess, *zip(*sorted((row[0], row[1]) for row in rows))))
    return guess, kick


def start_point(folder, vdd, code, search=None, target=F_TARGET):
    """The settled lock voltage of code at target, the gate voltage that starts the gates settled,
    the sag that the tank's start leaves on vctl, and the gain in Hz/V between the fine runs.

    The search's own two runs of code, at Vp and SEARCH_OFFSET above, give a first guess where
    search holds them: the code kept runs at or above target at Vp and its neighbour below it, so
    its lock voltage lies within about a band step of Vp. (At tt, ss and ff in a clean-clone run the
    line through them fell 0.8, 0.4 and 2.8 mV from the fine runs' crossing, and a grid from 0.3
    to 1.5 V 2.7, 5.5 and 8.7 mV.) Code 0, which no search step tries, takes the coarse grid. Two runs
    FINE_SPAN either side of the guess then place the crossing, because the gain changes several
    times over across the window.
    """
    guess = None
    if search is not None and code in search:
        guess, kick = first_guess(search[code], target)
        if not COARSE_GRID[0] <= guess <= COARSE_GRID[-1]:
            print(f"loop: the search's runs of code {code} put the crossing at {guess:.4f} V, outside "
                  f"{COARSE_GRID[0]} to {COARSE_GRID[-1]} V, so a coarse grid places it", flush=True)
            guess = None
    if guess is None:
        rows = run_oscillator(folder, vdd, [(code, vctl) for vctl in COARSE_GRID], "start_coarse")
        guess = vco_bench.crossing_voltage(*vco_bench.settled_curve(rows), target)
        kick = float(np.interp(guess, *zip(*sorted((row[0], row[1]) for row in rows))))
    coarse = guess

    # Refine next to the crossing
    # Start the gates against the offset that the tank's start leaves on them, so that the fine
    # runs lean little on their placement.
    points = [(code, coarse - FINE_SPAN), (code, coarse + FINE_SPAN)]
    fine = run_oscillator(folder, vdd, points, "start_fine", gate_start=-kick)
    placed = [vctl - offset for vctl, offset, _ in fine]
    vctl = line_crossing(placed, [frequency for *_, frequency in fine], target)
    if abs(vctl - coarse) > 2 * FINE_SPAN:
        raise ValueError(f"the fine runs put the lock voltage at {vctl:.4f} V, "
                         f"too far from the first guess {coarse:.4f} V")
    gain = (fine[1][2] - fine[0][2]) / (placed[1] - placed[0])
    return vctl, -kick - float(np.mean([offset for _, offset, _ in fine])), start_sag(points, fine), gain


def quiet_start(gain, current, r_ohm, c1_f, c2_f, step=LATE, target=F_TARGET, period=PERIOD):
    """The start offset of vctl and C1 in V at which a phase step excites no slow mode of the linear loop.

    gain is the oscillator's signed gain in Hz/V and current the pump's in A. The loop is taken as
    the averaged pump into R, C1 and C2, with the phase error t_fb - t_ref as its third state. The
    filter's zero lies about five times below the crossover, so the slow mode decays over hundreds of
    ns. The hold leaves vctl and C1 at one voltage, so a single offset must cancel that mode's share
    of the step.
    """
    values = (gain, current, r_ohm, c1_f, c2_f, step)
    if not all(math.isfinite(value) for value in values) or gain == 0:
        raise ValueError(f"the quiet start needs finite figures and a gain, not {values}")
    if not (current > 0 and r_ohm > 0 and c1_f > 0 and c2_f > 0):
        raise ValueError(f"the pump current {current} A, R {r_ohm} ohm, C1 {c1_f} F and C2 {c2_f} F must be positive")
    slope = gain / target
    pump = math.copysign(current / period, slope)
    system = np.array([
        [0.0, 0.0, -slope],
        [0.0, -1 / (r_ohm * c1_f), 1 / (r_ohm * c1_f)],
        [pump / c2_f, 1 / (r_ohm * c2_f), -1 / (r_ohm * c2_f)],
    ])
    poles, modes = np.linalg.eig(system)
    if not np.all(poles.real < 0):
        raise ValueError(f"the linear loop is not stable (poles {poles})")

    # Null the slowest mode's weight in the start state (-step, offset, offset)
    # Where the slowest poles are a complex pair, as at ff, no real offset nulls them, and the real part
    # of the complex null is taken. At ff the model's tail then comes within 1 ps only at about cycle 114,
    # so the run settles for SETTLING_CYCLES = 120 before its last judged cycles.
    weights = np.linalg.inv(modes)[int(np.argmin(np.abs(poles.real)))]
    return float(np.real(weights[0] * step / (weights[1] + weights[2])))


def judged_window(model, settled, cycles=SETTLED_CYCLES, limit=TAIL_LIMIT):
    """First edge of the judged cycles, after which the model's trajectory stays within limit of settled.

    Fails where fewer than cycles edges are left after that point.
    """
    tail = np.asarray(model, dtype=float) - settled
    if tail.ndim != 1 or not np.all(np.isfinite(tail)):
        raise ValueError("the model trajectory must be a list of finite errors")
    beyond = np.nonzero(np.abs(tail) > limit)[0]
    start = int(beyond[-1]) + 1 if beyond.size else 0
    if start + cycles > tail.size:
        raise ValueError(f"the model's tail is {tail[-cycles] * 1e12:+.2f} ps at edge {tail.size - cycles}, so "
                         f"fewer than {cycles} of {tail.size} edges are settled within {limit * 1e12:g} ps")
    return start


def window_error(errors, start, cycles=SETTLED_CYCLES):
    """Largest |t_fb - t_ref| over cycles edges from start."""
    errors = np.asarray(errors, dtype=float)
    if start < 0 or start + cycles > errors.size:
        raise ValueError(f"edges {start} to {start + cycles - 1} lie outside the {errors.size} edges")
    return float(np.max(np.abs(errors[start:start + cycles])))


def comparator_reading(vdd):
    """Control lines that read the gain comparators over the last cycle before HOLD, as the sequencer would.

    outcome counts the comparators asserted, so 0, 1 and 2 index hold.OUTCOMES.
    """
    return "\n".join([
        f"meas tran gain_low_v avg v(gain_low) from={HOLD - PERIOD:.6e} to={HOLD:.6e}",
        f"meas tran gain_high_v avg v(gain_high) from={HOLD - PERIOD:.6e} to={HOLD:.6e}",
        f"let outcome = (gain_low_v gt {vdd / 2}) + (gain_high_v gt {vdd / 2})",
        "print outcome",
    ])


def retrim_lines(table, trim):
    """Control lines that stop the run at HOLD, with retrim printed, where the comparators set another trim.

    No lines where there is no trim table.
    """
    if table is None:
        return ""
    reading = " + ".join(f"({table[name]})*(outcome eq {index})" for index, name in enumerate(hold.OUTCOMES))
    return "\n".join([f"let trim_read = {reading}", f"if trim_read ne {trim}", "let retrim = trim_read",
                      "print retrim", "quit", "end"])


def loop_deck(vdd, code, vstart, gate_start, stop, record, table=None, sag=0.0, probe=False, trim=0):
    """The whole IP in one run: a hold with the pump off, then the release, placed by the control block.

    The pump trim is held at trim from the start, since a trim switched near the release leaves the
    pump's charge low for about 100 ns. The control block stops at HOLD, reads the feedback phase
    and, where table is given, the gain comparators, and places the reference and the pump enable
    so that the pump is released half a cycle before a feedback edge and the reference arrives LATE
    after it. The run then resumes, so the oscillator is never restarted. A probe ends at HOLD with
    the feedback period printed, and a run whose comparators set another trim than its own ends
    there with that trim printed as retrim.
    """
    bits = ["vdd" if code >> index & 1 else "0" for index in range(4)]
    half = vdd / 2
    unplaced = 1.0
    reference = f"pulse(0 {vdd} {unplaced} {EDGE:.3e} {EDGE:.3e} {PERIOD / 2 - EDGE:.6e} {PERIOD:.6e})"
    enable = f"pwl(0 0 {unplaced} 0 {unplaced + EDGE} {vdd})"
    gates = " ".join(f"v({gate})={gate_start:.5f}" for gate in GATES)
    return f"""{level_netlist(vdd, reference, enable, bits, trim)}
* start at the predicted lock voltage
* The pump stays off until HOLD while the tank, the varactor gates and the charge that the tank's
* start draws from vctl settle. The gates and vctl start against the offsets that the oscillator
* runs measured, because vctl recovers through the filter resistor over tens of ns.
.ic v(xpll.vctl)={vstart + sag:.5f} v({FILTER_NODE})={vstart:.5f} {gates}
.save v(ref) v(fb) v(xpll.vctl) i(vdd) v({GATES[0]}) v({GATES[1]}) v({FILTER_NODE}) v({WELL_NODE}){"" if table is None else " v(gain_low) v(gain_high)"}
.tran {STEP:.3e} {stop:.6e} 0 {STEP:.3e}
.control
set num_threads=1
set numdgt=12
{OPTRAN}
stop when time = {HOLD:.6e}
run

* find the feedback phase at the end of the hold
meas tran hold_fb_first when v(fb)={half} rise=1 td={HOLD - 2.5 * PERIOD:.6e}
meas tran hold_fb_second when v(fb)={half} rise=2 td={HOLD - 2.5 * PERIOD:.6e}
meas tran hold_fb_last when v(fb)={half} rise=last
let hold_period = hold_fb_second - hold_fb_first
let hold_cycles = ceil(({HOLD + PERIOD / 2 + 50e-12:.6e} - hold_fb_last) / hold_period)
let anchor = hold_fb_last + hold_cycles * hold_period
let release = anchor - {PERIOD / 2:.6e}
let release_end = release + {EDGE:.3e}
let reference_delay = anchor + {LATE - EDGE / 2:.6e}
print anchor release reference_delay hold_period

* read the gain comparators and the trim held since the start
{"" if table is None else comparator_reading(vdd)}
let trim_code = {trim}
print trim_code
{"quit" if probe else retrim_lines(table, trim)}

* release the pump and start the reference
alter @vref[pulse] = [ 0 {vdd} $&reference_delay {EDGE:.3e} {EDGE:.3e} {PERIOD / 2 - EDGE:.6e} {PERIOD:.6e} ]
alter @ven[pwl] = [ 0 0 $&release 0 $&release_end {vdd} ]
resume

meas tran i_vdd_avg avg i(vdd) from={stop - SETTLED_CYCLES * PERIOD:.6e} to={stop:.6e}
wrdata {record} v(ref) v(fb) v(xpll.vctl) v({GATES[0]}) v({GATES[1]}) v({FILTER_NODE}) v({WELL_NODE})
quit
.endc
.end
"""


def probe_start(folder, vdd, code, predicted, gate_start, sag, table, gain):
    """The lock voltage from one hold in the loop deck itself at the prediction.

    The probe ends at HOLD with the feedback period and, where table is given, the gain
    comparators' outcome printed. The deck's operating point shifts the oscillator runs' curve but
    hardly tilts it (the gains of two probes 30 mV apart and of the fine runs agreed within 3% at
    every corner), so the fine runs' gain moves the prediction to the lock voltage. Returns it with
    the period error at the prediction and the outcome there (None without a table).
    """
    deck = loop_deck(vdd, code, predicted, gate_start, HOLD + PERIOD, "probe.txt", table, sag, probe=True)
    log = held_start(spicerun.run(deck, folder, "probe"))
    figures = spicerun.measures(log, required=["hold_period"] + ([] if table is None else ["outcome"]))
    error = figures["hold_period"] - PERIOD
    outcome = None if table is None else read_outcome(figures["outcome"], "probe")
    return probe_lock(predicted, error, gain), error, outcome


def read_outcome(reading, run):
    """The gain comparators' outcome 0, 1 or 2 from a run's printed reading."""
    if not (math.isfinite(reading) and reading == round(reading) and 0 <= reading < len(hold.OUTCOMES)):
        raise RuntimeError(f"the {run} read the gain comparators as {reading}, not one of 0, 1 and 2")
    return int(reading)


def held_start(log):
    """Fail when ngspice fell back on its transient operating point, which drops the .ic lines."""
    text = Path(log).read_text(errors="replace")
    if "Transient op started" in text:
        raise RuntimeError(f"{Path(log).name}: the operating point fell back on a transient op, "
                           "so the run did not start from its .ic values")
    return log


def probe_lock(predicted, error, gain, period=PERIOD, target=F_TARGET):
    """The control voltage at which a probe's feedback period error at predicted goes to zero, at gain in Hz/V."""
    if not (math.isfinite(error) and abs(error) < period / 2):
        raise ValueError(f"the probe's period error {error} s is not a period near {period:.3e} s")
    if not (math.isfinite(gain) and gain != 0):
        raise ValueError(f"the gain {gain} Hz/V sets no slope")
    vlock = predicted + target * error / (period * gain)
    if abs(vlock - predicted) > 2 * FINE_SPAN:
        raise ValueError(f"the probe puts the lock voltage at {vlock:.4f} V, too far from {predicted:.4f} V")
    return vlock


def check_outcome(table, trim, reading):
    """Fail when the main run's comparators at HOLD read an outcome whose trim is not the one it ran with."""
    if not (math.isfinite(reading) and reading == round(reading) and 0 <= reading < len(hold.OUTCOMES)):
        raise RuntimeError(f"the main run read the gain comparators as {reading}, not one of 0, 1 and 2")
    outcome = hold.OUTCOMES[int(reading)]
    if table[outcome] != trim:
        raise RuntimeError(f"the main run's gain comparators read {outcome} at the hold, which sets trim "
                           f"{table[outcome]}, but the run held trim {trim}")


def run_length():
    """Stop time: the hold, up to one cycle to the release, and the settling and judged cycles."""
    return HOLD + PERIOD + (SETTLING_CYCLES + SETTLED_CYCLES + 1) * PERIOD


def period_error(fb_edges, release, period=PERIOD):
    """Feedback period less the reference period, over the last feedback cycle before release."""
    edges = np.sort(np.asarray(fb_edges, dtype=float).ravel())
    edges = edges[edges < release]
    if edges.size < 2:
        raise ValueError(f"{edges.size} feedback edges before the release at {release * 1e9:.3f} ns, 2 needed")
    return float(edges[-1] - edges[-2] - period)


def planned_period_error(gain, offset, target=F_TARGET, period=PERIOD):
    """Feedback period less the reference period that a start offset in V plans at gain in Hz/V."""
    frequency = target + gain * offset
    if not (math.isfinite(frequency) and frequency > 0):
        raise ValueError(f"a start {offset * 1e3:.1f} mV off at {gain / 1e6:.0f} MHz/V leaves no oscillator frequency")
    return target * period / frequency - period


def mean_before(time, values, end, span=PERIOD):
    """Mean of a waveform over the span that ends at end, weighted by time."""
    time = np.asarray(time, dtype=float)
    if not time[0] <= end - span or end > time[-1]:
        raise ValueError(f"the waveform covers {time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns, "
                         f"not {(end - span) * 1e9:.3f} to {end * 1e9:.3f} ns")
    grid = np.linspace(end - span, end, 401)
    return float(np.mean(np.interp(grid, time, values)))


def judged_span(ref_edges, first=None, cycles=SETTLED_CYCLES):
    """(start, end) of the reference periods that end at the judged edges first to first + cycles - 1.

    Without first, the judged edges are the last cycles edges.
    """
    edges = np.sort(np.asarray(ref_edges, dtype=float).ravel())
    if first is None:
        first = edges.size - cycles
    if first < 1 or first + cycles > edges.size:
        raise ValueError(f"only {edges.size} reference edges after release, edges {first - 1} to "
                         f"{first + cycles - 1} needed")
    return float(edges[first - 1]), float(edges[first + cycles - 1])


def tank_ripple(time, values, start, end, f0=F_TARGET, harmonics=RIPPLE_HARMONICS, band=RIPPLE_BAND,
                grid=RIPPLE_GRID):
    """Peak-to-peak of the content within band of each harmonic of f0, between start and end.

    The record is resampled on a uniform grid and its linear trend removed, so that the loop's own
    settling and the pump's steps once a reference period stay outside the bands.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.size < 2 or not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise ValueError("the ripple needs a finite record of matching times and values")
    if np.any(np.diff(time) < 0):
        raise ValueError("the record's times run backwards")
    if not (end > start and time[0] <= start and end <= time[-1]):
        raise ValueError(f"the record covers {time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns, "
                         f"not {start * 1e9:.3f} to {end * 1e9:.3f} ns")
    top = max(harmonics) * f0 + band
    if grid * 2 * top >= 1:
        raise ValueError(f"a {grid * 1e12:.2f} ps grid cannot hold {top / 1e9:.2f} GHz")
    steps = np.diff(time[(time >= start) & (time <= end)])
    if steps.size == 0 or np.max(steps) * 4 * top > 1:
        raise ValueError(f"the record's steps are too coarse for {top / 1e9:.2f} GHz")

    # Resample and detrend
    count = int(round((end - start) / grid))
    points = np.linspace(start, end, count, endpoint=False)
    sampled = np.interp(points, time, values)
    sampled = sampled - np.polyval(np.polyfit(points - start, sampled, 1), points - start)

    # Keep the bands and rebuild the waveform
    spectrum = np.fft.rfft(sampled)
    frequency = np.fft.rfftfreq(count, (end - start) / count)
    keep = np.zeros(frequency.shape, dtype=bool)
    for harmonic in harmonics:
        keep |= np.abs(frequency - harmonic * f0) <= band
    rebuilt = np.fft.irfft(np.where(keep, spectrum, 0), count)
    return float(np.ptp(rebuilt))


def settled_errors(ref_edges, fb_edges, late=LATE, cycles=SETTLED_CYCLES):
    """Phase error at each reference edge, and the largest |t_fb - t_ref| over the last cycles.

    The first error must be the step asked for (feedback early by late), or the run did not start as planned.
    """
    errors = waveform.phase_errors(ref_edges, fb_edges)
    if errors.size < cycles + 2:
        raise ValueError(f"only {errors.size} reference edges after release, {cycles + 2} needed")
    if abs(errors[0] + late) > 0.1 * late:
        raise ValueError(f"the first phase error is {errors[0] * 1e12:.1f} ps, not {-late * 1e12:.0f} ps, "
                         "so the reference was not placed as the hold foretold")
    return errors, float(np.max(np.abs(errors[-cycles:])))


def supply_power(i_vdd, vdd):
    """Power drawn from a supply whose ngspice current i(vdd) is negative while it delivers."""
    if i_vdd > 0:
        raise ValueError(f"the supply takes in {i_vdd * 1e3:.3f} mA, so the sign or the source is wrong")
    return -i_vdd * vdd


def trajectory(values, name, step=LATE):
    """A phase-error trajectory as a checked array that starts at -step within 10%."""
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < 2:
        raise ValueError(f"the {name} trajectory must be a list of at least 2 errors, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"the {name} trajectory holds a value that is not a finite number")
    if abs(array[0] + step) > 0.1 * step:
        raise ValueError(f"the {name} trajectory starts at {array[0] * 1e12:.1f} ps, not {-step * 1e12:.0f} ps")
    return array


def trajectory_difference(transistor, model, step=LATE):
    """Largest difference between two trajectories at the same reference edges, in percent of the step."""
    transistor = trajectory(transistor, "transistor", step)
    model = trajectory(model, "model", step)
    if transistor.size != model.size:
        raise ValueError(f"the transistor trajectory has {transistor.size} edges and the model {model.size}")
    return float(100 * np.max(np.abs(transistor - model)) / step)


def fit_gain_scale(transistor, simulate, step=LATE, bounds=GAIN_RANGE):
    """The loop-gain scale at which simulate(scale) comes closest to the transistor trajectory.

    The fit minimises the sum of squared differences over log(scale), first on a grid and then
    between the neighbours of the best grid point. A best point at either end of the range fails.
    """
    target = trajectory(transistor, "transistor", step)

    def cost(log_scale):
        trial = trajectory(simulate(math.exp(log_scale)), "model", step)
        if trial.size != target.size:
            raise ValueError(f"the model gave {trial.size} edges for {target.size}")
        return float(np.sum((trial - target) ** 2))

    # Search the grid
    grid = np.linspace(math.log(bounds[0]), math.log(bounds[1]), 17)
    costs = [cost(point) for point in grid]
    best = int(np.argmin(costs))
    if best in (0, grid.size - 1):
        raise ValueError(f"no gain scale within {bounds[0]} to {bounds[1]} fits the transistor trajectory")

    # Refine between neighbours
    result = minimize_scalar(cost, bounds=(grid[best - 1], grid[best + 1]), method="bounded",
                             options={"xatol": 1e-5})
    return math.exp(result.x)


def agreement(transistor, model, scale, step=LATE):
    """agreement_pct: the larger of the trajectory difference and the fitted gain's distance from 1."""
    if not (math.isfinite(scale) and scale > 0):
        raise ValueError(f"the fitted gain scale {scale} is not a positive number")
    return max(trajectory_difference(transistor, model, step), 100 * abs(scale - 1))


def start_error():
    """The deliberate start error in volts, from LOOP_START_ERROR_MV (zero when it is not set)."""
    text = os.environ.get(START_ERROR, "").strip()
    if not text:
        return 0.0
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{START_ERROR} = {text!r} is not a number of millivolts") from None
    if not math.isfinite(value) or abs(value) > 100:
        raise ValueError(f"{START_ERROR} = {text} mV is outside -100 to 100 mV")
    return value / 1e3


def main_run(folder, vdd, code, vstart, gate_start, stop, table, sag, trim, trim_set=None):
    """The closed-loop run at trim, and once more from the start where its comparators set another trim.

    The run stops at HOLD where its own comparators read another trim than the probe's, which can
    happen where the start lies beyond a comparator's level from the prediction; it then runs again
    with that trim held from the start. trim_set, where given, is called with the band and each
    trim that a run starts with. Returns the run's figures and its trim.
    """
    for attempt in range(2):
        if trim_set is not None:
            trim_set(code, trim)
        deck = loop_deck(vdd, code, vstart, gate_start, stop, "loop.txt", table, sag, trim=trim)
        log = held_start(spicerun.run(deck, folder, "loop"))
        figures = spicerun.measures(log)
        if "retrim" not in figures:
            break
        if attempt:
            raise RuntimeError(f"the main run at trim {trim} read trim {figures['retrim']:g} at the hold again")
        if figures["retrim"] not in table.values():
            raise RuntimeError(f"the main run read trim {figures['retrim']:g}, which the trim table does not hold")
        print(f"loop: the main run's comparators set trim {figures['retrim']:g} at the hold, not {trim}, so it "
              "runs again with that trim from the start", flush=True)
        trim = int(figures["retrim"])
    missing = [name for name in ["release", "i_vdd_avg"] + ([] if table is None else ["outcome"])
               if name not in figures]
    if missing:
        raise RuntimeError(f"{log}: missing measures: {', '.join(missing)}")
    if table is not None:
        check_outcome(table, trim, figures["outcome"])
    return figures, trim


def transistor_loop(folder, vdd, offset=0.0, trim_set=None):
    """Search, start point and the closed-loop run; returns the figures and the phase-error trajectory.

    trim_set, where given, is called with the band and the pump trim once both are known, before the main run.
    """
    print("loop: preset voltage", flush=True)
    vp = preset_voltage(folder, vdd)
    print(f"loop: Vp {vp:.4f} V", flush=True)
    code, search = searched_band(folder, vdd, vp)
    predicted, gate_start, sag, gain = start_point(folder, vdd, code, search)
    print(f"loop: band {code}, predicted lock voltage {predicted:.4f} V at {gain / 1e6:.0f} MHz/V, "
          f"gates started at {gate_start * 1e3:.1f} mV, vctl {sag * 1e3:.1f} mV above", flush=True)

    # Trim table, where the loop level has gain comparators
    ports = subckt_ports(ROOT / "spice" / "yc_pll.spice", "yc_pll")
    table = trim_table() if "gain_low" in ports else None
    if table is None:
        print("loop: yc_pll has no gain comparators, so the pump runs at trim 0", flush=True)

    # Probe the hold in the loop deck itself, whose operating point can differ from the oscillator runs'
    # The filter and the pump's DC current at every trim of the table run beside it, for the quiet start.
    header, netlist = spicerun.header_and_netlist()
    trims = sorted(set(table.values())) if table is not None else [0]
    jobs = [(probe_start, (folder, vdd, code, predicted, gate_start, sag, table, gain)),
            (params.filter_run, (params.Blocks(header, netlist), folder, False))]
    jobs += [(charge.run_dc, (header, netlist, folder, f"start_dc_{trim + 8}", vdd, trim, predicted)) for trim in trims]
    (vlock, probe_error, outcome), loop_filter, *currents = spicerun.side_by_side(jobs)
    print(f"loop: the hold runs {probe_error * 1e12:+.2f} ps a period off at {predicted:.4f} V, so at "
          f"{gain / 1e6:.0f} MHz/V the lock voltage is {vlock:.4f} V", flush=True)

    # Set the trim for the whole run from the probe's comparators
    trim = 0
    if table is not None:
        trim = table[hold.OUTCOMES[outcome]]
        print(f"loop: the probe reads the gain comparators as {hold.OUTCOMES[outcome]}, so the pump runs at "
              f"trim {trim} from the start", flush=True)

    # Start where the step leaves the slow mode alone
    # C2 takes the wells and blocks on vctl as the charge tables' node does, which moves the offset little.
    current = float(np.mean(currents[trims.index(trim)]))
    node = loop_filter["c2_f"] + float(charge.NODE_LOAD.rstrip("p")) * 1e-12
    quiet = quiet_start(gain, current, loop_filter["r_ohm"], loop_filter["c1_f"], node)
    vstart = vlock + quiet + offset
    print(f"loop: R {loop_filter['r_ohm'] / 1e3:.2f} kohm, C1 {loop_filter['c1_f'] * 1e12:.2f} pF and "
          f"{current * 1e6:.1f} uA put the quiet start {quiet * 1e3:+.2f} mV off lock, so the run starts at "
          f"{vstart:.4f} V", flush=True)

    # Hold, release and settle in one run
    stop = run_length()
    print(f"loop: closed-loop run of {stop * 1e9:.0f} ns, the pump held off for the first "
          f"{HOLD * 1e9:.0f} ns", flush=True)
    began = clock.perf_counter()
    # Measure the model's charge table at the lock voltage
    measure = None if trim_set is None else (lambda band, trim: trim_set(band, trim, vlock))
    figures, trim = main_run(folder, vdd, code, vstart, gate_start, stop, table, sag, trim, measure)
    seconds = clock.perf_counter() - began
    release = figures["release"]
    print(f"loop: released at {release * 1e9:.3f} ns with trim {trim}, run took {seconds:.0f} s", flush=True)

    # Phase error at the detector's ports
    time, columns = waveform.read_wrdata(folder / "loop.txt", 7)
    if time[-1] < stop - 2 * STEP:
        raise RuntimeError(f"{folder}: the loop run ended at {time[-1] * 1e9:.3f} ns of {stop * 1e9:.3f} ns")
    ref_edges = waveform.crossings(time, columns[0], 0.5 * vdd)
    fb_edges = waveform.crossings(time, columns[1], 0.5 * vdd)
    fb_error = period_error(fb_edges, release)
    planned = planned_period_error(gain, quiet)
    gate_release = mean_before(time, 0.5 * (columns[3] + columns[4]), release)
    ref_edges = ref_edges[ref_edges > release]
    errors, worst = settled_errors(ref_edges, fb_edges)
    vctl = np.array([mean_before(time, columns[2], edge) for edge in ref_edges])
    np.savetxt(folder / "trajectory.csv", np.column_stack([ref_edges, errors, vctl]),
               delimiter=",", header="t_ref_s,phase_error_s,vctl_v", comments="")

    record = {"time": time, "vctl": columns[2], "vc1": columns[5], "wells": columns[6], "ref_edges": ref_edges, "fb_edges": fb_edges}

    figures = {
        "band": code,
        "trim": trim,
        "vp_v": vp,
        "vlock_predicted_v": predicted,
        "probe_period_error_ps": probe_error * 1e12,
        "start_gain_mhz_per_v": gain / 1e6,
        "vlock_v": vlock,
        "vstart_v": vstart,
        "start_error_mv": offset * 1e3,
        "quiet_start_mv": quiet * 1e3,
        "start_current_ua": current * 1e6,
        "release_ns": release * 1e9,
        "fb_period_error_ps": fb_error * 1e12,
        "planned_period_error_ps": planned * 1e12,
        "period_error_ps": (fb_error - planned) * 1e12,
        "gate_release_mv": gate_release * 1e3,
        "vctl_end_v": vctl[-1],
        "initial_error_ps": errors[0] * 1e12,
        "last_cycles_error_ps": worst * 1e12,
        "power_mw": supply_power(figures["i_vdd_avg"], vdd) * 1e3,
        "ngspice_step_s": seconds,
    }
    return figures, errors, record


def loop_charges(time, vctl, vc1, ref_edges, fb_edges, c_node, c1, period=PERIOD, span=RIPPLE_SPAN):
    """(port skews, charges) a cycle in the running loop, from the filter's charge balance.

    The charge that the pump takes out of vctl in the period centred on each reference edge is the
    fall of c_node v(vctl) + c1 v(vc1) across it, so it has the charge table's sign. The varactor's
    gates are counted within c_node, as at the loop's crossover. Each voltage is a weighted mean over
    span on either side of the period's ends, because vctl carries the tank's second harmonic, tens
    of mV at 8 GHz, which a single sample aliases. Edges without that much record on both sides are left out.
    """
    if not (c_node > 0 and c1 > 0):
        raise ValueError(f"the filter capacitances {c_node} and {c1} F must be positive")
    time = np.asarray(time, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)

    # Weigh the span with a Hann window, whose sidelobes leave little of a ripple that is not a whole number of periods
    grid_offsets = np.linspace(-span, span, 801)
    weights = np.hanning(grid_offsets.size)
    weights /= weights.sum()

    def held(at):
        grid = at + grid_offsets
        return c_node * weights @ np.interp(grid, time, vctl) + c1 * weights @ np.interp(grid, time, vc1)

    skews, charges = [], []
    for edge in np.asarray(ref_edges, dtype=float):
        start, stop = edge - period / 2, edge + period / 2
        if start - span < time[0] or stop + span > time[-1] or fb_edges.size == 0:
            continue
        nearest = fb_edges[np.argmin(np.abs(fb_edges - edge))]
        if abs(nearest - edge) >= period / 2:
            raise ValueError(f"no fb edge within half a period of the reference edge at {edge * 1e9:.3f} ns")
        skews.append(nearest - edge)
        charges.append(held(start) - held(stop))
    if len(skews) < 3:
        raise ValueError(f"only {len(skews)} whole cycles in the record, 3 or more are needed")
    return np.array(skews), np.array(charges)


def charge_line(skews, charges, span):
    """(slope in A, zero-charge skew in s) of the least-squares line through the cycles within span of zero skew."""
    skews, charges = np.asarray(skews, dtype=float), np.asarray(charges, dtype=float)
    near = np.abs(skews) <= span
    if np.count_nonzero(near) < 3 or np.ptp(skews[near]) < 5e-12:
        raise ValueError(f"{np.count_nonzero(near)} cycles within {span * 1e12:.0f} ps of zero skew, "
                         "too few or too close together for a line")
    slope, intercept = np.polyfit(skews[near], charges[near], 1)
    if not slope > 0:
        raise ValueError(f"the charge a cycle falls with the skew ({slope * 1e6:.1f} uA)")
    return float(slope), float(-intercept / slope)


def loop_charge_figures(parameters, record, trim, vctl, temperature, span=LOCK_SPAN):
    """The pump's charge a cycle in the running loop against the charge table's at the same skews.

    Returns the figures and the (skew, loop charge, table charge) rows.
    """
    skews, charges = loop_charges(record["time"], record["vctl"], record["vc1"], record["ref_edges"],
                                  record["fb_edges"], parameters.node_capacitance(vctl, temperature),
                                  parameters.filter["c1_f"])
    table = np.array([parameters.pulse_charge(trim, skew, vctl, temperature) for skew in skews])
    loop_slope, loop_zero = charge_line(skews, charges, span)
    table_slope, table_zero = charge_line(skews, table, span)
    far = np.abs(skews) > span
    share = float(np.sum(charges[far] * table[far]) / np.sum(table[far] ** 2)) if np.any(far) else math.nan
    figures = {
        "loop_charge_slope_ua": loop_slope * 1e6,
        "loop_charge_zero_ps": loop_zero * 1e12,
        "table_charge_slope_ua": table_slope * 1e6,
        "table_charge_zero_ps": table_zero * 1e12,
        "loop_charge_share_far": share,
    }
    return figures, np.column_stack([skews, charges, table])


def start_parameters(folder, band, trim, vctl=params.CHARGE_VCTL):
    """Start the model's block runs in folder/model as a process of their own, logged in folder/model.log.

    They measure what the phase step uses, at the corner's own temperature: the static blocks, the
    band's tuning curve and the charge at the loop's trim and lock voltage vctl.
    """
    with open(folder / "model.log", "w") as log:
        return subprocess.Popen([sys.executable, "-m", "model.params", "--step", str(folder / "model"),
                                 str(folder / "parameters.json"), str(band), str(trim), f"{vctl:.4f}"],
                                cwd=ROOT, stdout=log, stderr=subprocess.STDOUT, start_new_session=True)


def stop_parameters(process):
    """Stop block runs that start_parameters began, with their ngspice runs, which share its process group.

    The CPU time of a stopped run is not counted in the bench's figures.
    """
    with contextlib.suppress(ProcessLookupError):
        os.killpg(process.pid, signal.SIGKILL)
    process.wait()


def finish_parameters(folder, process):
    """Wait for the block runs that start_parameters began, and return their parameters."""
    if process.wait() != 0:
        lines = (folder / "model.log").read_text(errors="replace").strip().splitlines() or ["no output"]
        raise RuntimeError(f"the model's block runs exited with {process.returncode}: {lines[-1]}")
    parameters = params.LoopParameters.load(folder / "parameters.json")
    used = spicerun.measures(folder / "model.log", required=["ngspice_runs", "ngspice_cpu_s"])
    spicerun.add_cpu(used["ngspice_runs"], used["ngspice_cpu_s"])
    return parameters


def model_comparison(parameters, errors, band, vlock, temperature, offset=0.0, trim=0):
    """Trajectory difference, fitted gain and agreement_pct against model.loop.phase_step."""
    from model import loop

    def simulate(scale):
        return loop.phase_step(parameters, band, vlock, temperature, LATE, errors.size,
                               trim=trim, gain_scale=scale, start_offset_v=offset)

    # Time one model step
    began = clock.perf_counter()
    model = trajectory(simulate(1.0), "model")
    seconds = clock.perf_counter() - began

    # Find the model's settled error and the judged cycles
    settled = float(np.mean(loop.phase_step(parameters, band, vlock, temperature, LATE, MODEL_SETTLE_RUNS * errors.size,
                                            trim=trim, start_offset_v=offset)[-SETTLED_CYCLES:]))
    start = judged_window(model, settled)

    # Fit the gain and compare
    scale = fit_gain_scale(errors, simulate)
    fitted = trajectory(simulate(scale), "fitted model")
    return {
        "trajectory_difference_pct": trajectory_difference(errors, model),
        "gain_scale": scale,
        "agreement_pct": agreement(errors, model, scale),
        "model_step_s": seconds,
        "model_settled_ps": settled * 1e12,
        "judged_first_cycle": start,
        "model_tail_ps": (model[start] - settled) * 1e12,
        "model_tail_end_ps": (model[-1] - settled) * 1e12,
    }, np.column_stack([errors, model, fitted])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])
    temperature = float(os.environ["SIGNOFF_TEMP"])
    offset = start_error()
    print(f"loop: corner {os.environ.get('SIGNOFF_CORNER', 'unknown')}, {vdd} V, {temperature:g} C", flush=True)
    # The closed-loop run is the longest of a sign-off run, so this bench's runs take free cores first
    spicerun.take_slots_first()

    # Model parameters from the block runs at the loop's trim, measured alongside the main run
    measuring = []

    def trim_set(band, trim, vctl):
        for process in measuring:
            stop_parameters(process)
        measuring.clear()
        print(f"loop: model parameters of band {band} at trim {trim}, charge at {vctl:.4f} V, from the block "
              "runs alongside, logged in model.log", flush=True)
        measuring.append(start_parameters(folder, band, trim, vctl))

    # Whole transistor deck
    try:
        figures, errors, record = transistor_loop(folder, vdd, offset, trim_set)
    except BaseException:
        for process in measuring:
            stop_parameters(process)
        raise
    if len(measuring) != 1:
        raise RuntimeError(f"the model's block runs were started {len(measuring)} times, not once")
    parameters = finish_parameters(folder, measuring[0])
    for name in ("power_mw", "period_error_ps"):
        print(f"{name} = {figures[name]:.3f}", flush=True)

    # Model on the same step
    print("loop: model phase step and gain fit", flush=True)
    comparison, table = model_comparison(parameters, errors, figures["band"], figures["vlock_v"],
                                         temperature, figures["vstart_v"] - figures["vlock_v"], figures["trim"])
    np.savetxt(folder / "comparison.csv", table, delimiter=",",
               header="transistor_s,model_s,model_fitted_s", comments="")

    # Judge the settled cycles
    start = comparison["judged_first_cycle"]
    figures["phase_error_ps"] = window_error(errors, start) * 1e12
    figures["window_mean_ps"] = float(np.mean(errors[start:start + SETTLED_CYCLES])) * 1e12
    figures["last_cycles_mean_ps"] = float(np.mean(errors[-SETTLED_CYCLES:])) * 1e12
    print(f"loop: the model's tail is {comparison['model_tail_ps']:+.2f} ps at edge {start} and "
          f"{comparison['model_tail_end_ps']:+.2f} ps at the last, so edges {start} to {start + SETTLED_CYCLES - 1} "
          f"are judged (mean {figures['window_mean_ps']:+.2f} ps, the last {SETTLED_CYCLES} "
          f"{figures['last_cycles_mean_ps']:+.2f} ps)", flush=True)
    aim = "within" if figures["phase_error_ps"] <= SETTLED_AIM * 1e12 else "outside"
    print(f"loop: settled error {figures['phase_error_ps']:.2f} ps, {aim} the {SETTLED_AIM * 1e12:.0f} ps aim", flush=True)
    print(f"phase_error_ps = {figures['phase_error_ps']:.3f}", flush=True)

    # Measure the tank harmonics on the pump's output and on the wells over the judged cycles
    span_start, span_end = judged_span(record["ref_edges"], start)
    figures["vctl_ripple_mv"] = tank_ripple(record["time"], record["vctl"], span_start, span_end) * 1e3
    figures["well_ripple_mv"] = tank_ripple(record["time"], record["wells"], span_start, span_end) * 1e3
    print(f"loop: vctl carries {figures['vctl_ripple_mv']:.2f} mV and the wells {figures['well_ripple_mv']:.1f} mV "
          f"peak to peak at {' and '.join(f'{harmonic}f0' for harmonic in RIPPLE_HARMONICS)} over "
          f"{span_start * 1e9:.1f} to {span_end * 1e9:.1f} ns", flush=True)

    # Pump's charge in the running loop against the model's table, which no row judges
    try:
        charges, rows = loop_charge_figures(parameters, record, figures["trim"], figures["vlock_v"], temperature)
        np.savetxt(folder / "loop_charge.csv", rows, delimiter=",", header="skew_s,loop_charge_c,table_charge_c",
                   comments="")
        comparison.update(charges)
    except ValueError as error:
        print(f"loop: the charge a cycle in the loop is not compared with the table: {error}", flush=True)
    for name, value in {**figures, **comparison}.items():
        if name not in ("phase_error_ps", "power_mw", "period_error_ps"):
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(spicerun.bench_main("loop bench", main, (RuntimeError, ValueError, KeyError, ImportError, OSError)))
