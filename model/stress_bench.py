"""Bank switch stress bench"""

import argparse
import csv
import os
import sys
from pathlib import Path

from model import spicerun, t1_bench

# Run code 0 only, across the window. The tt sweep (make stress-sweep) gave the largest swing of
# every vctl at code 0, where every switch is off and the tank runs fastest. The varactor's loss
# moves the peak from 0.9 V at 27 C to 0.65 V at 125 C, so no single vctl serves every corner.
CASES = tuple((0, vctl) for vctl in (0.4, 0.65, 0.9, 1.15, 1.4))
SWEEP_CODES = tuple(range(15))
SWEEP_VCTL = (0.4, 0.65, 0.9, 1.15, 1.4)
# From the probed tail level, 10 ns at a 5 ps step read every case within 0.7 mV of 10 ns at 1.25 ps,
# at tt and at ff, 125 C.
STEP = 5e-12
STOP = 10e-9
SPAN = 2e-9
SETTLED = 0.03
BANK = "xvco.xbank"


def off_bits(code):
    """Bits whose switches are off at code."""
    if not 0 <= code <= 14:
        raise ValueError(f"code {code} has no off switch")
    return [bit for bit in range(4) if not code >> bit & 1]


def case_lines(index, code, vctl, step=STEP, stop=STOP, span=SPAN):
    """Control lines that run one (code, vctl) case and print its tank swing and off-switch extremes."""
    start, middle = stop - span, stop / 2
    window = f"from={start:.6g} to={stop:.6g}"
    lines = [f"alterparam bit{bit}={code >> bit & 1}" for bit in range(4)]
    lines.append(f"alterparam vctl_v={vctl:.6g}")
    # Start from the tail's running level. From the fixed start the tank's common mode steps at
    # start-up, and the off channels follow it through their couplers and recover only slowly. At tt
    # and -40 C bit 3's trough read 127 mV low at 20 ns and had made up only 83 mV of it after 1 us,
    # while bit 0 came within 2 mV of its level from the running start. At ff and 125 C the fixed
    # start read the stress 88 mV and the trough 85 mV above the 10 ns read from the running level,
    # which in turn stood 7 mV above its own value at 150 ns.
    lines += t1_bench.probe_lines(f"c{index}_ctap")
    lines += [
        "reset",
        f"tran {step:.6g} {stop:.6g} 0 {step:.6g}",
        f"meas tran swing pp v(tank_p) {window}",
        f"meas tran swing_middle pp v(tank_p) from={middle - span:.6g} to={middle:.6g}",
        f"meas tran t_first when v(tank_p)=v(tank_n) rise=1 td={start:.6g}",
        f"meas tran t_last when v(tank_p)=v(tank_n) rise=5 td={start:.6g}",
        f"let c{index}_f = 4/(t_last-t_first)",
        f"let c{index}_amp = swing/2",
        f"let c{index}_settle = swing/swing_middle",
        f"print c{index}_f c{index}_amp c{index}_settle",
    ]
    for bit in off_bits(code):
        p, n = f"{BANK}.sw_p{bit}", f"{BANK}.sw_n{bit}"
        lines.append(f"let across{bit} = v({p}) - v({n})")
        names = []
        for name, kind, signal in (
                ("hp", "max", f"v({p})"), ("lp", "min", f"v({p})"),
                ("hn", "max", f"v({n})"), ("ln", "min", f"v({n})"),
                ("hd", "max", f"across{bit}"), ("ld", "min", f"across{bit}"),
                ("g", "avg", f"v(b{bit})")):
            lines.append(f"meas tran c{index}_{name}{bit} {kind} {signal} {window}")
            names.append(f"c{index}_{name}{bit}")
        lines.append("print " + " ".join(names))
    return lines


def stress_deck(header, netlist, cases, temperature=None):
    """One ngspice session that runs every case in turn."""
    lines = ["* bank switch stress"] + t1_bench.started_lines(header, netlist, temperature) + [
        "vctl vctl 0 {vctl_v}",
        ".control",
        "set num_threads=1",
        "set numdgt=8",
    ]
    for index, (code, vctl) in enumerate(cases):
        lines += case_lines(index, code, vctl)
        lines.append(f"echo case {index} of {len(cases)} done")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def switch_stress(figures, index, code):
    """(largest |Vgd|, largest |Vds|, lowest channel voltage, bit of the largest) of one case.

    The gate-drain figure takes both channel nodes, since either serves as the drain.
    """
    bits = []
    for bit in off_bits(code):
        names = {name: f"c{index}_{name}{bit}" for name in ("hp", "lp", "hn", "ln", "hd", "ld", "g")}
        missing = [name for name in names.values() if name not in figures]
        if missing:
            raise RuntimeError(f"case {index} (code {code}): no {', '.join(missing)} in the log")
        value = {name: figures[key] for name, key in names.items()}
        if value["hp"] < value["lp"] or value["hn"] < value["ln"] or value["hd"] < value["ld"]:
            raise RuntimeError(f"case {index} (code {code}), bit {bit}: a maximum lies below its minimum")
        gate = value["g"]
        vgd = max(value["hp"] - gate, gate - value["lp"], value["hn"] - gate, gate - value["ln"])
        vds = max(value["hd"], -value["ld"])
        bits.append((vgd, vds, min(value["lp"], value["ln"]), bit))
    vgd, vds, _, bit = max(bits, key=lambda entry: max(entry[0], entry[1]))
    return vgd, vds, min(entry[2] for entry in bits), bit


def check_case(figures, index, code, vctl):
    """Frequency, amplitude and settling of one case; fails unless the tank runs at a settled swing."""
    names = [f"c{index}_f", f"c{index}_amp", f"c{index}_settle"]
    missing = [name for name in names if name not in figures]
    if missing:
        raise RuntimeError(f"code {code} at {vctl} V: no {', '.join(missing)} in the log")
    t1_bench.check_start(figures, f"c{index}_ctap")
    frequency, amplitude, settle = (figures[name] for name in names)
    if not 1e9 < frequency < 10e9:
        raise RuntimeError(f"code {code} at {vctl} V: {frequency:.4g} Hz is no oscillation")
    if abs(settle - 1) > SETTLED:
        raise RuntimeError(f"code {code} at {vctl} V: the swing changes by {100 * (settle - 1):+.1f}% "
                           "over the second half of the run, so it has not settled")
    return frequency, amplitude


def worst_case(rows):
    """The row with the largest stress, from [(code, vctl, f, amplitude, vgd, vds, trough, bit)]."""
    if not rows:
        raise ValueError("no case was run")
    return max(rows, key=lambda row: max(row[4], row[5]))


def run_cases(folder, cases, name, temperature=None):
    """[(code, vctl, f, amplitude, vgd, vds, trough, bit)] of the cases, run in one ngspice session."""
    header, netlist = spicerun.header_and_netlist()
    log = spicerun.run(stress_deck(header, netlist, cases, temperature), folder, name)
    figures = spicerun.measures(log)
    rows = []
    for index, (code, vctl) in enumerate(cases):
        frequency, amplitude = check_case(figures, index, code, vctl)
        vgd, vds, trough, bit = switch_stress(figures, index, code)
        rows.append((code, vctl, frequency, amplitude, vgd, vds, trough, bit))
        print(f"stress: code {code} at {vctl} V, {frequency / 1e9:.4f} GHz, swing {amplitude:.3f} V, "
              f"Vgd {vgd:.3f} V, Vds {vds:.3f} V, lowest channel {trough:.3f} V (bit {bit})", flush=True)
    return rows


def write_table(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "vctl_v", "frequency_hz", "amplitude_v", "vgd_v", "vds_v", "trough_v", "bit"])
        for code, vctl, frequency, amplitude, vgd, vds, trough, bit in rows:
            writer.writerow([code, f"{vctl:.3f}", f"{frequency:.0f}", f"{amplitude:.4f}", f"{vgd:.4f}",
                             f"{vds:.4f}", f"{trough:.4f}", bit])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sweep", action="store_true", help="every code with an off switch over the window")
    arguments = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"stress: corner {os.environ.get('SIGNOFF_CORNER', 'unknown')}, "
          f"{os.environ.get('SIGNOFF_VDD', '?')} V, {os.environ.get('SIGNOFF_TEMP', '?')} C", flush=True)

    # Run the cases, the sweep in two sessions side by side
    if arguments.sweep:
        cases = [(code, vctl) for code in SWEEP_CODES for vctl in SWEEP_VCTL]
        halves = [cases[0::2], cases[1::2]]
        print(f"stress: sweeping {len(cases)} cases", flush=True)
        jobs = [(run_cases, (folder, half, f"sweep_{part}")) for part, half in enumerate(halves)]
        rows = [row for part in spicerun.side_by_side(jobs) for row in part]
    else:
        cases = list(CASES)
        print(f"stress: running {len(cases)} cases", flush=True)
        rows = run_cases(folder, cases, "stress")
    write_table(folder / "stress_table.csv", rows)

    # Report the worst
    code, vctl, _, _, vgd, vds, _, bit = worst_case(rows)
    print(f"stress: worst is bit {bit} at code {code} and {vctl} V", flush=True)
    print(f"switch_vgd_v = {max(row[4] for row in rows):.4f}")
    print(f"switch_vds_v = {max(row[5] for row in rows):.4f}")
    print(f"switch_trough_v = {min(row[6] for row in rows):.4f}")
    print(f"switch_stress_v = {max(vgd, vds):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(spicerun.bench_main("stress", main))
