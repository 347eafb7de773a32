"""Charge per cycle of the detector and pump"""

import math
from pathlib import Path

import numpy as np

from model import spicerun, waveform
from model.params import instance, subckt_ports

F_REF = 125e6
PERIOD = 1 / F_REF
EDGE = 200e-12
SOURCE_EDGE = 50e-12
FIRST_EDGE = 4e-9
# The run starts from the operating point, and the charge a cycle then took 8 cycles to settle: at
# tt, -40 C and trim -5 on the loop's node the first cycle read 2.4% and the sixth 0.5% less than the
# ninth onward. The sweep below the fine grid warms up for one cycle only, since it holds no slope.
# At tt and -40 C the row's ratio at s0 - 50 ps then read 0.0045 higher than with the old grid.
WARM_CYCLES = 8
LOW_WARM_CYCLES = 1
STEP = 1e-12
# The time step is held by a tight reltol, not by a small maximum step. At tt, -40 C and trim -5, 20 ps
# at 3e-6 read the slope within 0.2% and the zero within 0.07 ps of 4 ps at 1e-5, on the loop's node
# and on 1 nF. On 1 nF, 400 ps and the skews about s0 read the slope 0.18% and s0 0.05 ps higher than
# 20 ps and the old grid. The loop's node keeps 20 ps, since 400 ps and the skews about s0 read its
# slope 0.9 to 1.2% lower.
MAX_STEP = 400e-12
RELTOL = 3e-6
# The loop node's tables run at 1e-5 and 100 ps, in half the time of 3e-6 and 20 ps. Against those, the
# slope moved by +0.01% at tt, -40 C and trim -5, by -0.22% at ff, -40 C and trim 0, by -0.25% at ss,
# 125 C and trim -4 and by +0.95% at ss, -40 C and trim -4, and the zero by 0.04 ps or less.
TABLE_MAX_STEP = 100e-12
TABLE_RELTOL = 1e-5

# Skews about the zero-charge skew s0
# Every skew below is planned about an estimate of s0 from a short run (locate), so that the slope's
# 10 ps either side of s0 and the row's points need no margin for s0's spread over corners and trims.
SLOPE_SPAN = 10e-12
FINE_SKEWS = tuple(step * 1e-12 for step in range(-12, 13, 2))
# The row's outer points are read 10 ps further out, so that s0 - 400 ps and s0 + 400 ps stay inside
# the run when s0 lands a little off its estimate. The charge is straight there to 0.01% of I (s - s0).
ROW_OFFSETS = tuple(value * 1e-12 for value in (-400, -150, -50, 50, 150, 400))
ROW_SKEWS = tuple(value * 1e-12 for value in (-410, -150, -50, 50, 150, 410))
WIRE_LOAD = "4f"
# The varactor's wells and the blocks on vctl, 0.85 to 1.95 pF over the window (the model's load run at tt).
# At tt, -40 C and trim -5, 1.0 and 2.0 pF in its place moved the slope near lock by -1.3 and +0.7%.
NODE_LOAD = "1.5p"
# On the loop's node the table keeps its fixed grid about zero, the fine grid first and the wide skews
# after it. Run after the wide skews below zero, the fine grid read the slope 3.9% higher at tt, -40 C
# and trim -5, since the node remembers their charge for tens of cycles.
TABLE_FINE_SKEWS = tuple(step * 1e-12 for step in range(-30, 31, 2))
TABLE_WIDE_SKEWS = tuple(sign * value * 1e-12 for value in (40, 60, 100, 150, 200, 300, 400) for sign in (-1, 1))
PULSE_SKEWS = TABLE_FINE_SKEWS + TABLE_WIDE_SKEWS
# The slope alone, at the window's ends, takes a coarser grid about s0's estimate that still holds
# 10 ps either side of s0 where the estimate is within 4 ps
SLOPE_SKEWS = tuple(step * 1e-12 for step in range(-14, 15, 4))
TABLE_WARM_CYCLES = 4
# On the loop's node the skew near lock changes little from cycle to cycle, so each skew within
# FINE_SPAN of zero runs twice and the second cycle counts: stepped once a cycle, the node's swing
# from the cycle before took 1.4% off the slope at tt, -40 C and trim -5. The span covers the slope's
# 10 ps either side of the zero-charge skew (-3.6 to +3.1 ps in the loop benches' tables of the last
# sign-off run), and no more, since the tables are the longest runs of a sign-off run.
REPEAT = {"held": 1, "loop": 2}
FINE_SPAN = 16e-12
# The locating run's source skews. The fb path adds 80 to 116 ps over the corners, so both port
# skews fall within 40 ps of s0, where the charge is straight.
LOCATE_SOURCES = (-100e-12, -100e-12, -80e-12)


def trim_bits(code):
    """t0..t3 of a signed 4-bit trim code, t3 weighing -8."""
    if int(code) != code or not -8 <= code <= 7:
        raise ValueError(f"trim code {code!r} is not a signed 4-bit number")
    return [int(code) >> bit & 1 for bit in range(4)]


def row_skews():
    """Skews about s0 for the row: the fine grid and the row's points."""
    return tuple(sorted(FINE_SKEWS + ROW_SKEWS))


def source_edges(skews, period=PERIOD, first=FIRST_EDGE, warm=None):
    """Reference edge times and fb source edge times, with warm cycles at the first skew first.

    The warm cycles run at the first skew, because on the loop's node a jump from the warm skew to
    the first one took eight cycles to settle and bent the table's slope near -25 ps.
    """
    if not skews:
        raise ValueError("no skews to step through")
    if any(abs(skew) >= period / 4 for skew in skews):
        raise ValueError(f"skews must stay within a quarter period ({period / 4 * 1e12:.0f} ps)")
    warm = WARM_CYCLES if warm is None else warm
    delays = [skews[0]] * warm + list(skews)
    references = first + period * np.arange(len(delays))
    return references, references + np.array(delays)


def pulse_pwl(rises, high, vdd, edge):
    """pwl(time, ...) arguments of a train of pulses of width high rising at each time in rises."""
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise, 0.0), (rise + edge, vdd), (rise + high, vdd), (rise + high + edge, 0.0)]
    return ", ".join(f"{time:.6e}, {value:g}" for time, value in points)


def node_lines(node, netlist_text, vctl):
    """The pump's output node: vctl held on 1 nF, or the loop's own node, the filter and the node's load."""
    if node == "held":
        return f"""* vctl held on 1 nF through an ammeter
* An ideal source on the pump's output stopped the transient on the switching edges.
vam out hold 0
chold hold 0 1n
rhold hold set 10k
vset set 0 {vctl}
.ic v(hold)={vctl} v(out)={vctl}"""
    if node == "loop":
        loop_filter = instance("xlpf", "yc_lpf", subckt_ports(netlist_text, "yc_lpf"),
                               dict(vctl="hold", vc1="vc1", vwell="well", vss="0"))
        return f"""* vctl on the loop's own node through an ammeter, its mean held at vctl through 1 Mohm
* The pump's own swing on the node takes its share of the charge: at tt, -40 C and trim -5 the slope
* near lock was 127.3 uA with the output held on 1 nF and 121.9 uA here.
vam out hold 0
{loop_filter}
* The node's load stands for the varactor, so it hangs on the wells behind R3.
cnode well 0 {NODE_LOAD}
rhold hold set 1meg
vset set 0 {vctl}
.ic v(hold)={vctl} v(out)={vctl} v(vc1)={vctl} v(well)={vctl}"""
    raise ValueError(f"the pump's output node is held or loop, not {node!r}")


def charge_deck(header, netlist, vdd, trim, vctl, skews, record, temperature=None, max_step=MAX_STEP, warm=None,
                period=PERIOD, node="held", reltol=RELTOL):
    """Detector and pump wired as in yc_pll, the fb source skew stepped from cycle to cycle.

    The reference comes through 50 ohm with 200 ps edges and fb through two inverters sized as the
    static divider's last stages, each with the loop level's wire loads, so that the skew at the
    detector's ports is what the loop bench reads as its phase error. The pump's output is held at
    vctl, or drives the loop's own node (node_lines).
    """
    netlist_text = Path(netlist).read_text()
    bits = trim_bits(trim)
    references, feedbacks = source_edges(skews, period=period, warm=warm)
    stop = references[-1] + period / 2 + EDGE
    pfd = instance("xpfd", "yc_pfd", subckt_ports(netlist_text, "yc_pfd"),
                   dict(vdd="vdd", vss="0", ref="ref", fb="fb", en="vdd", up="up", upb="upb", dn="dn", dnb="dnb"))
    pump = instance("xcp", "yc_cp", subckt_ports(netlist_text, "yc_cp"),
                    dict(vdd="vdd", vss="0", up="dn", upb="dnb", dn="up", dnb="upb", out="out",
                         ibias="ibias_cp", **{f"t{bit}": ("vdd" if bits[bit] else "0") for bit in range(4)}))
    output = node_lines(node, netlist_text, vctl)
    bias = instance("xbias", "yc_bias", subckt_ports(netlist_text, "yc_bias"),
                    dict(vdd="vdd", vss="0", nbias="nbias", pbias="pbias", ibias_cp="ibias_cp",
                         ibias_pre="ibias_pre"))
    temperature_line = "" if temperature is None else f"option temp={temperature:g}"
    high = period / 2 - EDGE
    return f"""* detector and pump charge per cycle
.include "{header}"
.include "{netlist}"

vdd vdd 0 {vdd}
{bias}
xpreload ibias_pre ibias_pre 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference through 50 ohm with 200 ps edges
* The edge trains are behavioural sources, because a PWL source's breakpoints stopped the
* transient with a time step too small at some edge times.
bref refsrc 0 v=pwl(time, {pulse_pwl(references, high, vdd, EDGE)})
rref refsrc ref 50
cw_ref ref 0 10f

* fb through the static divider's last two stages
bfb fbsrc 0 v=pwl(time, {pulse_pwl(feedbacks - SOURCE_EDGE / 2 + EDGE / 2, period / 2 - SOURCE_EDGE, vdd, SOURCE_EDGE)})
xfb1n fbm fbsrc 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfb1p fbm fbsrc vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xfb2n fb fbm 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfb2p fb fbm vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_fb fb 0 10f
clogic_fb fb 0 2f

* detector and pump as yc_pll wires them, up into the pump's dn
{pfd}
{pump}
cw_up up 0 {WIRE_LOAD}
cw_upb upb 0 {WIRE_LOAD}
cw_dn dn 0 {WIRE_LOAD}
cw_dnb dnb 0 {WIRE_LOAD}

{output}

.options reltol={reltol:g}
.tran {STEP:.3e} {stop:.6e} 0 {max_step:.3e}
.control
set num_threads=1
set numdgt=12
set wr_singlescale
{temperature_line}
run
wrdata {record} v(ref) v(fb) i(vam) v(up) v(dn)
quit
.endc
.end
"""


def dc_deck(header, netlist, vdd, trim, vctl, temperature=None):
    """Source and sink DC currents of the pump at one trim into vctl."""
    netlist_text = Path(netlist).read_text()
    ports = subckt_ports(netlist_text, "yc_cp")
    bits = {f"t{bit}": ("vdd" if value else "0") for bit, value in enumerate(trim_bits(trim))}
    bias_ports = subckt_ports(netlist_text, "yc_bias")
    lines = ["* pump DC currents", f'.include "{header}"', f'.include "{netlist}"', "", f"vdd vdd 0 {vdd}"]
    for kind, up, dn in (("source", "vdd", "0"), ("sink", "0", "vdd")):
        lines.append(instance(f"xbias_{kind}", "yc_bias", bias_ports,
                              dict(vdd="vdd", vss="0", nbias=f"nbias_{kind}", pbias=f"pbias_{kind}",
                                   ibias_cp=f"icp_{kind}", ibias_pre=f"ipre_{kind}")))
        lines.append(f"xpre_{kind} ipre_{kind} ipre_{kind} 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 "
                     "ad=0.29 as=0.29 pd=2.58 ps=2.58")
        lines.append(instance(f"xcp_{kind}", "yc_cp", ports,
                              dict(vdd="vdd", vss="0", up=up, upb=dn, dn=dn, dnb=up, out=f"out_{kind}",
                                   ibias=f"icp_{kind}", **bits)))
        lines.append(f"v{kind} out_{kind} 0 {vctl}")
    lines += [".control", "set num_threads=1", "set numdgt=8"]
    if temperature is not None:
        lines.append(f"option temp={temperature:g}")
    # The supply's current flows into the source's out, so i(vsource) is positive and i(vsink) negative
    lines += ["op", "let source_a = i(vsource)", "let sink_a = -i(vsink)", "print source_a sink_a", "quit",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def cycle_charges(time, ref, fb, current, vdd, count, period=PERIOD, warm=WARM_CYCLES):
    """(port skews s, charges Q) a cycle after the warm cycles.

    s is t_fb - t_ref at the detector's ports, at half the supply, and Q is the charge that the pump
    takes out of vctl in the period centred on the reference edge, so that Q has the sign of s: a late
    fb gives a long up pulse, the pump sinks, and vctl falls to speed the oscillator up.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    refs = waveform.crossings(time, ref, 0.5 * vdd, "rise")
    fbs = waveform.crossings(time, fb, 0.5 * vdd, "rise")
    if refs.size != warm + count:
        raise ValueError(f"{refs.size} reference edges where {warm} warm and {count} judged cycles were run")
    refs = refs[warm:]
    skews, charges = [], []
    for edge in refs:
        if edge - period / 2 < time[0] or edge + period / 2 > time[-1] + 1e-15:
            raise ValueError(f"the record does not cover the cycle around {edge * 1e9:.3f} ns")
        nearest = fbs[np.argmin(np.abs(fbs - edge))] if fbs.size else math.nan
        if not abs(nearest - edge) < period / 4:
            raise ValueError(f"no fb edge within a quarter period of the reference edge at {edge * 1e9:.3f} ns")
        skews.append(nearest - edge)
        charges.append(-integrate(time, current, edge - period / 2, edge + period / 2))
    return np.array(skews), np.array(charges)


def integrate(time, values, start, stop):
    """Trapezoid integral of values over [start, stop], the ends interpolated."""
    if not stop > start:
        raise ValueError(f"integral from {start} to {stop} is empty")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    samples = np.interp(points, time, values)
    return float(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(points)))


def zero_skew(skews, charges):
    """s0, where the charge a cycle crosses zero, from the straight line through the two points that bracket it."""
    order = np.argsort(skews)
    skews, charges = np.asarray(skews)[order], np.asarray(charges)[order]
    signs = np.sign(charges)
    changes = np.nonzero((signs[:-1] <= 0) & (signs[1:] > 0))[0]
    if changes.size == 0:
        raise ValueError("the charge a cycle does not change sign over the skews run")
    if changes.size > 1:
        raise ValueError(f"the charge a cycle changes sign {changes.size} times over the skews run")
    index = int(changes[0])
    low, high = skews[index], skews[index + 1]
    q_low, q_high = charges[index], charges[index + 1]
    return float(low + (high - low) * (0 - q_low) / (q_high - q_low))


def slope(skews, charges, centre, span=SLOPE_SPAN):
    """dQ/ds in A, the least-squares line through the points within span of centre."""
    skews, charges = np.asarray(skews), np.asarray(charges)
    near = np.abs(skews - centre) <= span + 1e-15
    if np.count_nonzero(near) < 3:
        raise ValueError(f"{np.count_nonzero(near)} points within {span * 1e12:.0f} ps of "
                         f"{centre * 1e12:.1f} ps, at least 3 are needed")
    return float(np.polyfit(skews[near], charges[near], 1)[0])


def charge_at(skews, charges, at):
    """Q at skew at, interpolated between the measured neighbours on each side."""
    order = np.argsort(skews)
    skews, charges = np.asarray(skews)[order], np.asarray(charges)[order]
    if not skews[0] <= at <= skews[-1]:
        raise ValueError(f"skew {at * 1e12:.1f} ps lies outside the {skews[0] * 1e12:.1f} to "
                         f"{skews[-1] * 1e12:.1f} ps run")
    return float(np.interp(at, skews, charges))


def linearity(skews, charges, current, offsets=ROW_OFFSETS, span=SLOPE_SPAN):
    """s0, Q(s0 + d) / (I d) for each offset d, and dQ/ds at s0 over I."""
    if not current > 0:
        raise ValueError(f"the pump current {current!r} must be positive")
    s0 = zero_skew(skews, charges)
    ratios = [charge_at(skews, charges, s0 + offset) / (current * offset) for offset in offsets]
    return s0, ratios, slope(skews, charges, s0, span) / current


def window_ratio(skews, charges, middle):
    """Slope near s0 of one run over the slope middle measured at the window's middle."""
    if not (math.isfinite(middle) and middle > 0):
        raise ValueError(f"the slope at the middle {middle!r} A must be positive")
    return slope(skews, charges, zero_skew(skews, charges)) / middle


def path_skew(header, netlist, folder, name, vdd, trim, vctl, temperature=None, period=PERIOD, node="held"):
    """Port skew at equal source times, from two cycles of the same deck."""
    folder = Path(folder)
    record = f"{name}.txt"
    spicerun.run(charge_deck(header, netlist, vdd, trim, vctl, [0.0], record, temperature, TABLE_MAX_STEP, 1, period,
                             node, TABLE_RELTOL), folder, name)
    time, (ref, fb, current, _, _) = waveform.read_wrdata(folder / record, 5)
    skews, _ = cycle_charges(time, ref, fb, current, vdd, 1, period=period, warm=1)
    return float(skews[-1])


def repeated(skews, repeat, span=FINE_SPAN):
    """The skews in run order, each within span of zero repeat times, and the index of each one's last cycle."""
    order, judged = [], []
    for skew in skews:
        order += [skew] * (repeat if abs(skew) <= span + 1e-15 else 1)
        judged.append(len(order) - 1)
    return order, judged


def run_table(header, netlist, folder, name, vdd, trim, vctl, skews, temperature=None, period=PERIOD,
              node="loop"):
    """Charge a cycle near the port skews asked for, in their order; returns (measured port skews, charges).

    A short run first finds the fb path's delay, so that the source skews land on the port skews.
    """
    folder = Path(folder)
    offset = path_skew(header, netlist, folder, f"{name}_path", vdd, trim, vctl, temperature, period, node)
    record = f"{name}.txt"
    order, judged = repeated(skews, REPEAT[node])
    sources = [skew - offset for skew in order]
    spicerun.run(charge_deck(header, netlist, vdd, trim, vctl, sources, record, temperature, TABLE_MAX_STEP,
                             TABLE_WARM_CYCLES, period, node, TABLE_RELTOL), folder, name)
    time, (ref, fb, current, _, _) = waveform.read_wrdata(folder / record, 5)
    port_skews, charges = cycle_charges(time, ref, fb, current, vdd, len(sources), period=period,
                                        warm=TABLE_WARM_CYCLES)
    return port_skews[judged], charges[judged]


def run_slope(header, netlist, folder, name, vdd, trim, vctl, temperature=None, period=PERIOD, node="loop"):
    """Charge a cycle at SLOPE_SKEWS about an estimate of s0, for the slope near lock alone.

    Away from 0.9 V the pump's own offset puts s0 tens of ps off zero, so a short run first
    estimates it (locate). Returns (measured port skews, charges) in rising skew.
    """
    folder = Path(folder)
    offset, estimate = locate(header, netlist, folder, f"{name}_path", vdd, trim, vctl, temperature, period, node)
    order, judged = repeated([estimate + skew for skew in SLOPE_SKEWS], REPEAT[node], span=math.inf)
    sources = [skew - offset for skew in order]
    record = f"{name}.txt"
    spicerun.run(charge_deck(header, netlist, vdd, trim, vctl, sources, record, temperature, TABLE_MAX_STEP,
                             TABLE_WARM_CYCLES, period, node, TABLE_RELTOL), folder, name)
    time, (ref, fb, current, _, _) = waveform.read_wrdata(folder / record, 5)
    port_skews, charges = cycle_charges(time, ref, fb, current, vdd, len(sources), period=period,
                                        warm=TABLE_WARM_CYCLES)
    port_skews, charges = port_skews[judged], charges[judged]
    order = np.argsort(port_skews)
    port_skews, charges = port_skews[order], charges[order]
    zero = zero_skew(port_skews, charges)
    if not (port_skews[0] <= zero - SLOPE_SPAN + 2e-12 and port_skews[-1] >= zero + SLOPE_SPAN - 2e-12):
        raise RuntimeError(f"{name}: the skews run ({port_skews[0] * 1e12:+.1f} to {port_skews[-1] * 1e12:+.1f} ps) "
                           f"do not hold {SLOPE_SPAN * 1e12:.0f} ps either side of s0 {zero * 1e12:+.2f} ps")
    print(f"charge: {name}: s0 {zero * 1e12:+.2f} ps, {(zero - estimate) * 1e12:+.2f} ps from its estimate",
          flush=True)
    return port_skews, charges


def secant_zero(skews, charges):
    """Skew where the line through two (skew, charge) points crosses zero charge."""
    skews, charges = np.asarray(skews, dtype=float), np.asarray(charges, dtype=float)
    if skews.shape != (2,) or charges.shape != (2,) or not np.all(np.isfinite(skews) & np.isfinite(charges)):
        raise ValueError(f"two finite points are needed, not skews {skews!r} and charges {charges!r}")
    rise = (charges[1] - charges[0]) / (skews[1] - skews[0]) if skews[1] != skews[0] else math.nan
    if not rise > 0:
        raise ValueError(f"the charge does not rise with the skew between {skews[0] * 1e12:.1f} and "
                         f"{skews[1] * 1e12:.1f} ps")
    return float(skews[1] - charges[1] / rise)


def locate(header, netlist, folder, name, vdd, trim, vctl, temperature=None, period=PERIOD, node="held"):
    """(fb path offset, estimated s0) from a short run of the same deck.

    The offset is the port skew less the source skew, and s0 comes from the line through the two
    judged cycles. The first cycle warms the node up and is not judged.
    """
    folder = Path(folder)
    record = f"{name}.txt"
    sources = list(LOCATE_SOURCES)
    spicerun.run(charge_deck(header, netlist, vdd, trim, vctl, sources, record, temperature, warm=0, period=period,
                             node=node), folder, name)
    time, (ref, fb, current, _, _) = waveform.read_wrdata(folder / record, 5)
    skews, charges = cycle_charges(time, ref, fb, current, vdd, len(sources), period=period, warm=0)
    return float(skews[-1] - sources[-1]), secant_zero(skews[1:], charges[1:])


def covers(skews, zero, span=SLOPE_SPAN):
    """True where measured skews lie within a step of s0 - span and of s0 + span, and none between is missing."""
    step = FINE_SKEWS[1] - FINE_SKEWS[0]
    skews = np.sort(np.asarray(skews, dtype=float))
    near = skews[np.abs(skews - zero) <= span + step]
    return (near.size > 1 and near[0] <= zero - span + 0.1 * step and near[-1] >= zero + span - 0.1 * step
            and np.all(np.diff(near) <= 1.5 * step))


def sweeps(skews):
    """The skews in two sweeps outward from the fine grid: up from its first skew, and down from below it."""
    low = FINE_SKEWS[0] - 1e-15
    return [sorted(skew for skew in skews if skew >= low), sorted((skew for skew in skews if skew < low), reverse=True)]


def run_charge(header, netlist, folder, name, vdd, trim, vctl, skews, temperature=None, period=PERIOD,
               node="held"):
    """Charge a cycle at skews about s0; returns (measured port skews, charges) in rising skew.

    A short run first finds the fb path's delay and estimates s0 (locate), so that the source skews
    land on s0 plus the skews asked for. Where s0 lands too far from its estimate for the fine grid
    to hold the slope's span, the runs are repeated once about the s0 they measured. On the loop's
    node the skews are port skews run in their order instead (run_table).
    """
    if node == "loop":
        return run_table(header, netlist, folder, name, vdd, trim, vctl, skews, temperature, period, node)
    folder = Path(folder)
    offset, estimate = locate(header, netlist, folder, f"{name}_path", vdd, trim, vctl, temperature, period, node)
    for attempt in range(2):
        port_skews, charges = [], []
        for index, sweep in enumerate(sweeps(skews)):
            if not sweep:
                continue
            record = f"{name}{'_low' if index else ''}{'_again' if attempt else ''}.txt"
            warm = LOW_WARM_CYCLES if index else WARM_CYCLES
            sources = [estimate + skew - offset for skew in sweep]
            spicerun.run(charge_deck(header, netlist, vdd, trim, vctl, sources, record, temperature, warm=warm,
                                     period=period, node=node), folder, Path(record).stem)
            time, (ref, fb, current, _, _) = waveform.read_wrdata(folder / record, 5)
            measured, cycle = cycle_charges(time, ref, fb, current, vdd, len(sources), period=period, warm=warm)
            port_skews += list(measured)
            charges += list(cycle)
        order = np.argsort(port_skews)
        port_skews, charges = np.asarray(port_skews)[order], np.asarray(charges)[order]
        zero = zero_skew(port_skews, charges)
        print(f"charge: {name}: s0 {zero * 1e12:+.2f} ps, {(zero - estimate) * 1e12:+.2f} ps from its estimate",
              flush=True)
        if covers(port_skews, zero):
            return port_skews, charges
        estimate = zero
    raise RuntimeError(f"{name}: the skews run do not hold {SLOPE_SPAN * 1e12:.0f} ps either side of "
                       f"s0 {zero * 1e12:+.2f} ps")


def run_dc(header, netlist, folder, name, vdd, trim, vctl, temperature=None):
    """(source, sink) DC currents in A at one trim."""
    log = spicerun.run(dc_deck(header, netlist, vdd, trim, vctl, temperature), folder, name)
    figures = spicerun.measures(log, required=["source_a", "sink_a"])
    source, sink = figures["source_a"], figures["sink_a"]
    if not (source > 0 and sink > 0):
        raise RuntimeError(f"{name}: source {source} A and sink {sink} A must both be positive")
    return source, sink
