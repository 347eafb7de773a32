"""Noise decks"""

import math
from pathlib import Path

import numpy as np

from model import netlist

ROOT = Path(__file__).resolve().parent.parent

# Kicked oscillator run
# At tt a 10-cycle gap gave the same rms sensitivity and a 10% lower mean, and twice the charge
# gave the same sensitivity, so the shorter gap is kept for run time. The two runs' difference
# cancels most of the integration error, and a 2 ps step moved F by 0.4% from 1.25 ps.
STEP = 2e-12
FIRST_KICK = 4e-9
KICK_GAP_CYCLES = 6
TANK_KICKS = 24
TAP_KICKS = 12
TANK_CHARGE = 10e-15
TAP_CHARGE = 20e-15
PUSH_CURRENT = 100e-6
KICK_WIDTH = 4e-12
SWEEP_CYCLES = 1.25
BIAS_POINTS = 24

# Small-signal runs
NOISE_FREQUENCIES = (1e3, 1e4, 1e5, 1e6, 1e7, 1e8, 1e9)
OPEN_SWEEP = (3.0e9, 5.5e9, 1001)

# Pump and detector
# Both edges start at 2 ns and the overlap pulse ends near 2.47 ns. At tt a 3 ps step limit and 3 ns held
# the pulse within 0.02% and the gate's slope unchanged against a 2 ps limit and 4 ns.
F_REF = 125e6
PUMP_STOP = 3e-9
PUMP_MAX_STEP = 3e-12
CP_HOLD_V = 0.9
REF_EDGE = 200e-12
SOURCE_OHMS = 50

# Divider chain
# Below the step limit ngspice's own error control sets the step. At tt an 8 ps limit gave the chain's
# jitter within 0.1% of a 2 ps limit and every stage's slope within 3.5%, in half the time.
DIVIDER_STOP = 16e-9
DIVIDER_STEP = 8e-12
DIVIDER_STAGES = (
    ("yc_div2_cml", "out", "cml_out"),
    ("yc_div2_tspc", "out", "tspc_out"),
    ("yc_div8", "sb1", "xdiv8.sb1"),
    ("yc_div8", "sb2", "xdiv8.sb2"),
    ("yc_div8", "sb3", "xdiv8.sb3"),
    ("yc_div8", "out", "fb"),
)


# Opened oscillator

def open_core(netlist_text):
    """yc_vco_core with its cross-coupled gates brought out, and replicas that keep their load on the tank."""
    ports, body = netlist.subcircuit(netlist_text, "yc_vco_core")
    pair = [tokens for tokens in netlist.devices(body)
            if {tokens[1], tokens[2]} == {"tank_p", "tank_n"}]
    if {tokens[1] for tokens in pair} != {"tank_p", "tank_n"}:
        raise ValueError("yc_vco_core holds no cross-coupled pair between tank_p and tank_n")
    lines = [f".subckt yc_vco_core_open {' '.join(ports)} drive_p drive_n hold"]
    for line in body:
        tokens = netlist.devices([line])
        if tokens and tokens[0] in pair:
            tokens = tokens[0]
            drive = "drive_n" if tokens[2] == "tank_n" else "drive_p"
            lines.append(" ".join([tokens[0], tokens[1], drive] + tokens[3:]))
            lines.append(" ".join([tokens[0] + "_load", "hold", tokens[2]] + tokens[3:]))
        else:
            lines.append(line)
    lines.append(".ends yc_vco_core_open")
    names = [tokens[0] for tokens in netlist.devices(body)]
    return "\n".join(lines), [tokens[0] for tokens in pair], names


def pair_sides(netlist_text):
    """Names of the pair devices whose drains are on tank_p and on tank_n."""
    _, body = netlist.subcircuit(netlist_text, "yc_vco_core")
    pair = [tokens for tokens in netlist.devices(body) if {tokens[1], tokens[2]} == {"tank_p", "tank_n"}]
    return ([tokens[0] for tokens in pair if tokens[1] == "tank_p"],
            [tokens[0] for tokens in pair if tokens[1] == "tank_n"])


def open_level(level_text):
    """yc_vco with the opened core in place of yc_vco_core."""
    ports, body = netlist.subcircuit(level_text, "yc_vco")
    lines = [f".subckt yc_vco_open {' '.join(ports)} drive_p drive_n hold"]
    swapped = 0
    for line in body:
        tokens = line.split("$")[0].split()
        if tokens and tokens[-1] == "yc_vco_core":
            lines.append(" ".join(tokens[:-1] + ["drive_p", "drive_n", "hold", "yc_vco_core_open"]))
            swapped += 1
        else:
            lines.append(line)
    if swapped != 1:
        raise ValueError(f"yc_vco holds {swapped} instances of yc_vco_core, not one")
    lines.append(".ends yc_vco_open")
    core = next(tokens[0] for tokens in (line.split() for line in lines) if tokens and tokens[-1] == "yc_vco_core_open")
    return "\n".join(lines), core.lower()


def device_model(netlist_text, instance):
    _, body = netlist.subcircuit(netlist_text, "yc_vco_core")
    for tokens in netlist.devices(body):
        if tokens[0] == instance:
            return netlist.model_name(tokens)
    raise ValueError(f"no device {instance} in yc_vco_core")


# Decks

def noise_vector(path, instance, model):
    return f"onoise.m.{path}.{instance}.m{model}"


def _head(title, header, netlist, temperature, oscillator=False):
    """A deck's title, the models, its temperature where one is set, the cells and, for the oscillator, yc_vco."""
    lines = [f"* {title}", f'.include "{header}"']
    if temperature is not None:
        lines.append(f".temp {temperature:g}")
    lines.append(f'.include "{netlist}"')
    if oscillator:
        lines.append(f'.include "{ROOT}/spice/yc_vco.spice"')
    return lines


def _bias_lines(cp="ibias_cp", pre="ibias_pre", cp_load="xcpload", pre_load="xpreload"):
    """Supply and yc_bias, with diode loads on the pump and preset references (none where a name is None)."""
    lines = ["vdd vdd 0 {vdd}", f"xbias vdd 0 nbias pbias {cp} {pre} yc_bias"]
    if cp_load:
        lines.append(f"{cp_load} {cp} {cp} 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58")
    if pre_load:
        lines.append(f"{pre_load} {pre} {pre} 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58")
    return lines


def _oscillator_lines(band, vctl):
    lines = _bias_lines() + [f"vctl vctl 0 {vctl:.6g}"]
    lines += [f"vb{bit} b{bit} 0 {{{band >> bit & 1}*vdd}}" for bit in range(4)]
    return lines


def _loads(prefix, tank_p, tank_n):
    return [
        f"x{prefix}div vdd 0 {tank_p} {tank_n} {prefix}div2 nbias yc_div2_cml",
        f"x{prefix}tspc {prefix}div2 0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6",
        f"x{prefix}buf vdd 0 {tank_p} {tank_n} {prefix}clk_p {prefix}clk_n nbias yc_outbuf",
        f"x{prefix}pad_p {prefix}clk_p 0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07",
        f"x{prefix}pad_n {prefix}clk_n 0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07",
    ]


def kick_signs(count):
    """Alternate the kicks' signs so that slow responses of the gate network cancel."""
    return np.where(np.arange(count) % 2 == 0, 1.0, -1.0)


def _pwl(times, charge):
    if len(times) == 0:
        return "dc 0"
    peak = 2 * charge / KICK_WIDTH
    points = ["0 0"]
    for centre, sign in zip(times, kick_signs(len(times))):
        start = centre - KICK_WIDTH / 2
        points += [f"{start:.9g} 0", f"{centre:.9g} {{kick_sign*{sign * peak:.6g}}}", f"{start + KICK_WIDTH:.9g} 0"]
    return "pwl(" + " ".join(points) + ")"


def kick_deck(header, netlist, band, vctl, temperature, tank_kicks, tap_kicks, stop,
              runs=((1, "plus", 0.0), (-1, "minus", 0.0))):
    """The oscillator of yc_vco with its loads, kicked at tank_p and then at the coil tap."""
    lines = _head("kicked oscillator", header, netlist, temperature, oscillator=True) + [
        ".param kick_sign=1 push=0",
        "",
        "* supply, bias, control and band",
    ]
    lines += _oscillator_lines(band, vctl)
    lines += [
        "",
        "* oscillator with its divider and buffer loads",
        "xvco vdd 0 vctl b0 b1 b2 b3 pbias tank_p tank_n yc_vco",
    ]
    lines += _loads("", "tank_p", "tank_n")
    lines += [
        "",
        "* Start near the running common mode and kick the tank once.",
        ".ic v(xvco.ctap)=0.8",
        "istart tank_p tank_n pulse(0 14m 0 10p 10p 40p 1)",
        "",
        "* charge kicks",
        f"ikick_tank 0 tank_p {_pwl(tank_kicks, TANK_CHARGE)}",
        f"ikick_tap 0 xvco.ctap {_pwl(tap_kicks, TAP_CHARGE)}",
        "ipush 0 xvco.ctap dc {push}",
        ".options method=trap",
        "",
        ".control",
        "set num_threads=1",
        "set numdgt=12",
    ]
    for sign, name, push in runs:
        lines += [
            f"alterparam kick_sign={sign}",
            f"alterparam push={push:g}",
            "reset",
            f"tran {STEP:.6g} {stop:.6g} 0 {STEP:.6g}",
            f"wrdata kick_{name}.txt v(tank_p) v(tank_n) v(xvco.ctap) v(pbias)",
            f"echo kicked run {name} done",
        ]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(line for line in lines if line is not None)


def bias_deck(header, netlist, temperature, points, core_vectors):
    """yc_vco_core with its ports held at each bias point of the cycle, and .noise of the port currents."""
    lines = _head("oscillator core noise at the cycle's bias points", header, netlist, temperature)
    lines += [""] + _bias_lines()
    lines += [
        f"vtp tp 0 {points[0][0]:.6g} ac 1",
        f"vtn tn 0 {points[0][1]:.6g}",
        f"vct ct 0 {points[0][2]:.6g}",
        "xcore vdd 0 ctx tpx tnx pbias yc_vco_core",
        "vsp tp tpx 0",
        "vsn tn tnx 0",
        "vsc ct ctx 0",
        "",
        "* Sum the port currents through a noiseless 1 ohm transresistance",
        "hsum sum 0 poly(3) vsp vsn vsc 0 1 1 1",
        "",
        ".control",
        "set num_threads=1",
        "set numdgt=8",
    ]
    low, high = NOISE_FREQUENCIES[0], NOISE_FREQUENCIES[-1]
    decades = round(math.log10(high / low))
    for index, (tank_p, tank_n, tap) in enumerate(points):
        lines += [
            f"alter vtp dc = {tank_p:.6g}",
            f"alter vtn dc = {tank_n:.6g}",
            f"alter vct dc = {tap:.6g}",
            f"noise v(sum) vtp dec 1 {low:g} {high:g} 1",
            "setplot previous",
            f"wrdata bias_{index:02d}.txt onoise_spectrum " + " ".join(core_vectors),
        ]
    lines += [f"echo {len(points)} bias points done", "quit", ".endc", ".end", ""]
    if decades != len(NOISE_FREQUENCIES) - 1:
        raise ValueError("noise frequencies must be whole decades")
    return "\n".join(line for line in lines if line is not None)


def open_deck(header, netlist, temperature, band, vctl, open_text, core_vectors, gate_node, gate_vectors):
    """Closed oscillator for the DC point, an opened copy driven at its gates, and one measured for Z and noise."""
    start, stop, points = OPEN_SWEEP
    lines = _head("opened oscillator", header, netlist, temperature, oscillator=True) + [
        open_text,
        "",
        "* supply, bias, control and band",
    ]
    lines += _oscillator_lines(band, vctl)
    lines += [
        "",
        "* closed copy that sets the DC point",
        "xref vdd 0 vctl b0 b1 b2 b3 pbias ref_p ref_n yc_vco",
        "",
        "* copy driven differentially at the pair's gates",
        "vdrive_p drive_p 0 0.8 ac 0.5",
        "vdrive_n drive_n 0 0.8 ac 0.5 180",
        "vhold hold 0 0.8",
        "xa vdd 0 vctl b0 b1 b2 b3 pbias a_p a_n drive_p drive_n hold yc_vco_open",
    ]
    lines += _loads("a", "a_p", "a_n")
    lines += [
        "",
        "* copy with its gates held, fed by a differential test current",
        "xb vdd 0 vctl b0 b1 b2 b3 pbias b_p b_n hold hold hold yc_vco_open",
        "itest b_n b_p dc 0 ac 1",
    ]
    lines += _loads("b", "b_p", "b_n")
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set numdgt=10",
        "op",
        "let level = v(ref_p)",
        "print level",
        "alter vdrive_p dc = $&level",
        "alter vdrive_n dc = $&level",
        "alter vhold dc = $&level",
        f"ac lin {points} {start:g} {stop:g}",
        "wrdata open_ac.txt v(a_p)-v(a_n) v(b_p)-v(b_n)",
        f"noise v(b_p, b_n) itest lin {points} {start:g} {stop:g} 1",
        "setplot previous",
        "wrdata open_noise.txt onoise_spectrum " + " ".join(core_vectors),
        f"noise v(xref.xbank.{gate_node}) itest dec 5 1e3 1e9 1",
        "setplot previous",
        "wrdata gate_noise.txt " + " ".join(gate_vectors),
        "echo opened oscillator done",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(line for line in lines if line is not None)


def pump_deck(header, netlist, temperature, trim, hold_v):
    """Detector pulse width from two aligned edges, pump noise with both currents on, and the detector's input gate."""
    period = 1 / F_REF
    bits = [(trim & 0xF) >> bit & 1 for bit in range(4)]
    lines = _head("detector and pump noise", header, netlist, temperature)
    lines += [""] + _bias_lines("icp", "ipre", cp_load=None, pre_load="xpre")
    lines += [
        "",
        "* detector with aligned reference and feedback edges",
        f"vref refs 0 pulse(0 {{vdd}} 2n {REF_EDGE:g} {REF_EDGE:g} 3.8n {period:g})",
        f"rref refs ref {SOURCE_OHMS}",
        f"vfb fbs 0 pulse(0 {{vdd}} 2n {REF_EDGE:g} {REF_EDGE:g} 3.8n {period:g})",
        f"rfb fbs fb {SOURCE_OHMS}",
        "xpfd vdd 0 ref fb vdd up upb dn dnb yc_pfd",
        "xcpl vdd 0 dn dnb up upb outl icp 0 0 0 0 yc_cp",
        f"vhl outl 0 {hold_v:.6g}",
        "",
        "* second detector with both inputs high and its input gate's output held at mid-rail",
        f"vin ins 0 {{vdd}} ac 1",
        f"rin ins in {SOURCE_OHMS}",
        f"rinf ins inf {SOURCE_OHMS}",
        "xgate vdd 0 in inf vdd gup gupb gdn gdnb yc_pfd",
        "vgate xgate.refn gsense 0",
        "vgatehold gsense 0 0.9",
        "hgate gnoise 0 vgate 1",
        "",
        "* pump at the trim code with both currents on, its output held by a sensed source",
        "vup upon 0 {vdd} ac 1",
        "vupb uponb 0 0",
    ]
    lines += [f"vt{bit} tb{bit} 0 {{{bits[bit]}*vdd}}" for bit in range(4)]
    lines += [
        "xcp vdd 0 uponb upon upon uponb out icp tb0 tb1 tb2 tb3 yc_cp",
        "vsense out outh 0",
        f"vhold outh 0 {hold_v:.6g}",
        "hcp sense 0 vsense 1",
        "",
        ".options method=trap",
        ".control",
        "set num_threads=1",
        "set numdgt=10",
        f"tran 2p {PUMP_STOP:g} 0 {PUMP_MAX_STEP:g}",
        "meas tran up_rise when v(xpfd.upn)=0.9 fall=1",
        "meas tran up_fall when v(xpfd.upn)=0.9 rise=1",
        "meas tran gate_high when v(xpfd.refn)=1.1 fall=1",
        "meas tran gate_low when v(xpfd.refn)=0.7 fall=1",
        "let reset_pulse = up_fall - up_rise",
        "let ref_slope = 0.4 / (gate_low - gate_high)",
        "print reset_pulse ref_slope",
        "noise v(sense) vup dec 1 1e3 1e9",
        "setplot previous",
        "wrdata pump_noise.txt onoise_spectrum",
        "op",
        "let gate_current = abs(i(vgate))",
        "print gate_current",
        "noise v(gnoise) vin dec 1 1e9 1e10",
        "setplot previous",
        "let gate_white = onoise_spectrum[0]^2",
        "print gate_white",
        "echo detector and pump done",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(line for line in lines if line is not None)


def inverter(netlist_text, cell, node):
    """(nfet tokens, pfet tokens) of the static inverter in cell that drives node."""
    _, body = netlist.subcircuit(netlist_text, cell)
    devices = netlist.devices(body)
    pulls = {}
    for tokens in devices:
        model = next((token for token in tokens[5:] if token.startswith("sky130_")), "")
        if tokens[1] != node:
            continue
        if "nfet" in model and tokens[3] == "vss":
            pulls.setdefault("n", []).append(tokens)
        elif "pfet" in model and tokens[3] == "vdd":
            pulls.setdefault("p", []).append(tokens)
    if len(pulls.get("n", [])) != 1 or len(pulls.get("p", [])) != 1 or pulls["n"][0][2] != pulls["p"][0][2]:
        raise ValueError(f"{cell}: {node} is not driven by one static inverter")
    return pulls["n"][0], pulls["p"][0]


def divider_deck(header, netlist, temperature, stages):
    """The divider chain from a 4 GHz tank into the detector, and each stage's inverter held at mid-rail."""
    lines = _head("divider edge noise", header, netlist, temperature)
    lines += [""] + _bias_lines("icp", "ipre", cp_load="xcpl", pre_load="xpre")
    lines += [
        "",
        "* tank stand-in at 4 GHz through 50 ohm",
        f"vtp tps 0 sin(0.8 0.4 {32 * F_REF:g})",
        f"vtn tns 0 sin(0.8 -0.4 {32 * F_REF:g})",
        f"rtp tps tank_p {SOURCE_OHMS}",
        f"rtn tns tank_n {SOURCE_OHMS}",
        "",
        "* divider chain with the detector as its load",
        "xcml vdd 0 tank_p tank_n cml_out nbias yc_div2_cml",
        "xtspc vdd 0 cml_out tspc_out yc_div2_tspc",
        "xdiv8 vdd 0 tspc_out fb yc_div8",
        "xpfd vdd 0 vdd fb vdd up upb dn dnb yc_pfd",
        "",
        "* each stage's devices, one pulling at a time, output held at mid-rail",
    ]
    for index, (nfet, pfet) in enumerate(stages):
        lines += [
            " ".join([f"xfall{index}", f"fall{index}", "vdd", "0", "0"] + nfet[5:]),
            f"vfall{index} fall{index} 0 {{vdd/2}}",
            f"hfall{index} fallnoise{index} 0 vfall{index} 1",
            " ".join([f"xrise{index}", f"rise{index}", "0", "vdd", "vdd"] + pfet[5:]),
            f"vrise{index} rise{index} 0 {{vdd/2}}",
            f"hrise{index} risenoise{index} 0 vrise{index} 1",
        ]
    lines += [
        "vac acin 0 0 ac 1",
        "rac acin 0 1k",
        ".options method=trap",
        "",
        ".control",
        "set num_threads=1",
        "set numdgt=10",
        f"tran {DIVIDER_STEP:g} {DIVIDER_STOP:g} 0 {DIVIDER_STEP:g}",
    ]
    for index, (_, _, node) in enumerate(DIVIDER_STAGES[:len(stages)]):
        for edge in ("rise", "fall"):
            lines += [
                f"meas tran {edge}_a{index} when v({node})={'0.7' if edge == 'rise' else '1.1'} {edge}=last",
                f"meas tran {edge}_b{index} when v({node})={'1.1' if edge == 'rise' else '0.7'} {edge}=last",
                f"let {edge}_slope{index} = 0.4 / ({edge}_b{index} - {edge}_a{index})",
                f"print {edge}_slope{index}",
            ]
    lines.append("op")
    for index in range(len(stages)):
        lines += [f"let fall_current{index} = abs(i(vfall{index}))",
                  f"let rise_current{index} = abs(i(vrise{index}))",
                  f"print fall_current{index} rise_current{index}"]
    for index in range(len(stages)):
        for edge in ("rise", "fall"):
            lines += [f"noise v({edge}noise{index}) vac dec 1 1e9 1e10", "setplot previous",
                      f"let {edge}_white{index} = onoise_spectrum[0]^2", f"print {edge}_white{index}"]
    lines += ["echo divider done", "quit", ".endc", ".end", ""]
    return "\n".join(line for line in lines if line is not None)
