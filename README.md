# yardclock

yardclock is a 4.0 GHz integer-N charge-pump PLL for the forwarded clock of a die-to-die link, on SKY130 at 1.8 V from -40 to 125 °C. A 125 MHz CMOS reference is multiplied by 32 around an LC oscillator whose band is set once by a 4-bit MIM bank, so that the receiving die can sample with one band code for hours while the package warms. Every analog block is a hand-written SPICE subcircuit on the PDK's own devices, with the coil as a pi model outside the drawn block.

```
 ref_in ──► PFD ─up/dn─► CP ──► vctl ─┬─► VCO core + bank + varactor ══╦═► CML buffer ═► clk_p/clk_n
 fb ──────► (en)          ▲ trim  LPF │      (coil pi model outside)    ║
                          │      ▲    ├─► window comparator ─► hi/lo    ╚═► CML ÷2 ─► TSPC ÷2 ─► static ÷8 ─► fb
        beta-multiplier   │      │    │
        bias, V/R pump    │   preset switch, Vp(T) replica
        reference ────────┘
```

The oscillator's frequency falls as vctl rises, because the varactor's wells sit on vctl. The loop level therefore wires the detector's up output to the pump's dn input.

## Results

The figures below are from the schematic (the layout of the bank is not drawn yet), at the typical corner (tt, 1.8 V, 27 °C) unless the row says otherwise. Each names the run that made it. A `signoff sim` run is a design run and not a sign-off.

| Row | Limit | Figure | Source and run |
|---|---|---|---|
| Settled phase error, closed loop on transistors | ≤ 25 ps | 3.3 ps (tt), 13.5 ps (ss), 1.7 ps (ff) | schematic, `signoff sim signoff/yardclock.toml loop --corner tt` (and ss, ff) |
| Power of the whole IP | ≤ 36 mW | 15.9 mW (tt) | schematic, same loop run |
| Lowest frequency within 0.4 to 1.4 V | ≤ 3.9 GHz | 3.614 GHz (tt, 125 °C) | schematic, `signoff sim signoff/yardclock.toml vco --corner tt` |
| Highest frequency within 0.4 to 1.4 V | ≥ 4.1 GHz | 4.355 GHz (tt, 125 °C) | schematic, same vco run |
| Band overlap | ≥ 0.333 steps | 4.74 steps | schematic, same vco run |
| Reference spur | ≤ -40 dBc | -69.3 dBc (tt), -70.3 dBc (ss) | schematic, `signoff sim signoff/yardclock.toml spur --corner tt` and `--corner ss` |
| Output duty cycle, 30 mismatch samples | 47 to 53% | 49.16 to 50.80% | schematic, `signoff sim signoff/yardclock.toml buffer --corner tt` |
| Bandwidth, phase margin, jitter, hold, lock time | see the specification | not built | model, pending |
| Model agreement | ≤ 20% | not built | model, pending |

Block figures at tt from their own benches:

| Block | Figure | Value |
|---|---|---|
| yc_vco_core | oscillation at code 8, vctl 0.9 V | 3.964 GHz, 0.40 V single-ended amplitude, 4.0 mA |
| yc_coil | L and Q at 4 GHz | 1.21 nH, Q 12.0 / 11.1 / 10.0 at -40 / 27 / 125 °C |
| yc_cp | up/down mismatch at 0.45 / 0.9 / 1.35 V | +1.8 / -0.5 / -1.7% |
| yc_pfd and yc_cp | locked static offset at 0.45 / 1.35 V (`r7_offset`) | +58.5 / -41.1 ps |
| yc_preset | Vp at -40 / 27 / 125 °C | 1.034 / 0.912 / 0.731 V |
| yc_bias | Icp·R spread over the three corners | within ±1% of tt |
| yc_outbuf | single-ended swing into 100 fF | 580 mV, 3.1 mA |
| yc_window | thresholds (falling lo, rising hi) | 0.498 V, 1.301 V, 29 to 31 mV hysteresis |
| Oscillator | frequency at 5, 2, 1 and 0.5 ps steps (`r8_step`) | converges within 0.15 MHz |

The open rows and parts are listed in `signoff/pending`, with their best figures and reasons.

## Use

You need ngspice, the SKY130 PDK under `PDK_ROOT`, Python 3 with numpy, scipy and matplotlib (pytest for the tests), and `signoff`, the sign-off command of this project's machines. Only the last line of `signoff run`, SIGNOFF PASS, is a sign-off. SIGNOFF OPEN means that everything that failed is on the pending list.

```
make sim     # closed loop at tt on transistors, the tuning sweep at 27 °C, and the plots in doc/plots
make test    # everything that CI runs: pytest, signoff run on each configuration, the pending list
```

Run one bench at one corner while you design:

```
signoff sim signoff/yardclock.toml tb_div2_cml --corner ss
signoff sim signoff/yardclock.toml vco --corner ff --at temp=125
```

CI (`.ci/run`) installs the Python packages and runs `make test`. It took CI_TIME on this machine (8 cores).

## Files

| Folder | Contents |
|---|---|
| spice/ | One leaf block a file (yc_*.spice), and the levels yc_vco.spice and yc_pll.spice with wire loads |
| benches/ | ngspice testbenches: one per block, the judged buffer deck, the review cases and the behavioural loop |
| model/ | Command benches (vco, spur, loop, R8), the run and waveform helpers, and the plots |
| signoff/ | yardclock.toml, the locked limits, and the pending list |
| tests/ | pytest tests; cases/ holds own inputs, faults/ the planted faults |
| doc/ | design_review.rst, failures.rst, datasheet.md, plots/ |

## Loop run

The loop bench finds the preset voltage Vp of the corner, runs the band search on the oscillator's own level netlist at Vp (a code is kept while the oscillator is still fast), predicts the lock voltage of the chosen code at 4.0 GHz with the loop's 5 ps step, and then simulates the whole IP on transistors for 1.5 µs. The pump is released half a reference cycle before a feedback edge, with the reference 300 ps late. The phase error is the largest |t_fb - t_ref| at the detector's ports over the last 16 reference cycles.

![Lock transient at tt](doc/plots/lock_transient_tt.png)
![Tuning curves at tt](doc/plots/tuning_curves_tt.png)
