"""Closed loop on transistors"""

import os
import sys
from pathlib import Path

import numpy as np

from model import spicerun, vco_bench, waveform

ROOT = Path(__file__).resolve().parent.parent
F_REF = 125e6
F_TARGET = 32 * F_REF
STEP = 5e-12
STOP = 1.5e-6
LATE = 300e-12
SETTLED_CYCLES = 16
PRE_RUN = 40e-9
EDGE = 200e-12


def preset_voltage(folder, vdd):
    """Vp(T) from the bias and the preset at this corner, with the filter as its load."""
    header, netlist = spicerun.header_and_netlist()
    deck = f"""* preset voltage
.include "{header}"
.include "{netlist}"
vdd vdd 0 {vdd}
xbias vdd 0 nbias pbias ibias_cp ibias_pre yc_bias
xcpload ibias_cp ibias_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xpreset vdd 0 vdd vctl ibias_pre yc_preset
xlpf vctl 0 yc_lpf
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


def searched_band(folder, vp):
    """The code that the band search keeps: the highest code still fast at Vp, from code 8 down by halves."""
    code = 0
    for bit in (8, 4, 2, 1):
        trial = code | bit
        frequency = vco_bench.measure_frequencies(folder, [(trial, vp)], step=STEP)[(trial, vp)]
        print(f"search: code {trial} runs at {frequency / 1e9:.4f} GHz at Vp", flush=True)
        if frequency >= F_TARGET:
            code = trial
    return code


def loop_deck(vdd, code, vlock, release, ref_delay, stop, record):
    """The whole IP as one netlist, with the logic's outputs held or released as the sequencer would."""
    header, netlist = spicerun.header_and_netlist()
    bits = " ".join("vdd" if code >> index & 1 else "0" for index in range(4))
    return f"""* yardclock loop
.include "{header}"
.include "{netlist}"
.include "{ROOT}/spice/yc_vco.spice"
.include "{ROOT}/spice/yc_pll.spice"

* supply and reference through 50 ohm
vdd vdd 0 {vdd}
vref refsrc 0 pulse(0 {vdd} {ref_delay:.6e} {EDGE:.3e} {EDGE:.3e} {0.5 / F_REF - EDGE:.6e} {1 / F_REF:.6e})
rref refsrc ref 50

* sequencer outputs: preset off, band held, pump released once
ven ensrc 0 pwl(0 0 {release:.6e} 0 {release + EDGE:.6e} {vdd})
ren ensrc pump_en 1k
xpll vdd 0 ref pump_en 0 {bits} 0 0 0 0 clk_p clk_n fb hi lo yc_pll

* next stages: pad driver inputs and logic inputs
cpad_p clk_p 0 100f
cpad_n clk_n 0 100f
clogic_fb fb 0 2f
clogic_hi hi 0 2f
clogic_lo lo 0 2f

* start at the predicted lock voltage, with the tank kicked
.ic v(xpll.vctl)={vlock:.5f} v(xpll.tank_p)=1.0
.options method=trap
.tran {STEP:.3e} {stop:.6e} 0 {STEP:.3e}
.control
set num_threads=1
run
meas tran i_vdd_avg avg i(vdd) from={stop - 200e-9:.6e} to={stop:.6e}
wrdata {record} v(ref) v(fb) v(xpll.vctl)
quit
.endc
.end
"""


def settled_errors(ref_edges, fb_edges, late=LATE, cycles=SETTLED_CYCLES):
    """Phase error at each reference edge, and the largest |t_fb - t_ref| over the last cycles.

    The first error must be the step asked for (feedback early by late), or the run did not start as planned.
    """
    errors = waveform.phase_errors(ref_edges, fb_edges)
    if errors.size < cycles + 2:
        raise ValueError(f"only {errors.size} reference edges after release, {cycles + 2} needed")
    if abs(errors[0] + late) > 0.1 * late:
        raise ValueError(f"the first phase error is {errors[0] * 1e12:.1f} ps, not {-late * 1e12:.0f} ps, "
                         "so the run did not start as the pre-run foretold")
    return errors, float(np.max(np.abs(errors[-cycles:])))


def supply_power(i_vdd, vdd):
    """Power drawn from a supply whose ngspice current i(vdd) is negative while it delivers."""
    if i_vdd > 0:
        raise ValueError(f"the supply takes in {i_vdd * 1e3:.3f} mA, so the sign or the source is wrong")
    return -i_vdd * vdd


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])

    # Find the band and its lock voltage
    print("loop: preset voltage", flush=True)
    vp = preset_voltage(folder, vdd)
    print(f"loop: Vp {vp:.4f} V", flush=True)
    code = searched_band(folder, vp)
    vlock = vco_bench.lock_voltage(folder, code, F_TARGET, step=STEP)
    print(f"loop: band {code}, predicted lock voltage {vlock:.4f} V", flush=True)

    # Find a feedback edge with the pump held off
    print("loop: pre-run with the pump held off", flush=True)
    spicerun.run(loop_deck(vdd, code, vlock, PRE_RUN, 2 * PRE_RUN, PRE_RUN, "pre.txt"), folder, "pre")
    time, columns = waveform.read_wrdata(folder / "pre.txt", 3)
    fb_edges = waveform.crossings(time, columns[1], 0.5 * vdd)
    settled = fb_edges[fb_edges > PRE_RUN / 2]
    if settled.size == 0:
        raise RuntimeError(f"{folder}: no feedback edge after {PRE_RUN / 2 * 1e9:.0f} ns in the pre-run")
    anchor = settled[0]

    # Release the pump half a cycle ahead, with the first reference edge late by LATE
    # The reference stays low until then in both runs, so that they match up to the release.
    # Otherwise a CML divider that leaves its balanced state on numerical noise can start at another phase.
    release = anchor - 0.5 / F_REF
    ref_delay = anchor + LATE - EDGE / 2
    print(f"loop: feedback edge at {anchor * 1e9:.3f} ns, release at {release * 1e9:.3f} ns", flush=True)
    print(f"loop: closed-loop run of {STOP * 1e6:.1f} us", flush=True)
    log = spicerun.run(loop_deck(vdd, code, vlock, release, ref_delay, STOP, "loop.txt"), folder, "loop")
    power = supply_power(spicerun.measures(log, required=["i_vdd_avg"])["i_vdd_avg"], vdd)

    # Phase error at the detector's ports
    time, columns = waveform.read_wrdata(folder / "loop.txt", 3)
    ref_edges = waveform.crossings(time, columns[0], 0.5 * vdd)
    fb_edges = waveform.crossings(time, columns[1], 0.5 * vdd)
    ref_edges = ref_edges[ref_edges > release]
    errors, worst = settled_errors(ref_edges, fb_edges)
    vctl = np.interp(ref_edges, time, columns[2])
    np.savetxt(folder / "trajectory.csv", np.column_stack([ref_edges, errors, vctl]),
               delimiter=",", header="t_ref_s,phase_error_s,vctl_v", comments="")

    print(f"band = {code}")
    print(f"vp_v = {vp:.5f}")
    print(f"vlock_predicted_v = {vlock:.5f}")
    print(f"vctl_end_v = {vctl[-1]:.5f}")
    print(f"initial_error_ps = {errors[0] * 1e12:.2f}")
    print(f"phase_error_ps = {worst * 1e12:.3f}")
    print(f"power_mw = {power * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, KeyError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
