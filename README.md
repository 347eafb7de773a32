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

The figures below are from the schematic with junction areas and estimated wire loads (the layout of the bank is not drawn yet). The rows come from the CI run of `make test` on this machine, which ran `signoff run signoff/yardclock.toml` at tt (1.8 V, 27 °C), ss (1.71 V, 125 °C, high R and C) and ff (1.89 V, -40 °C, low R and C); each figure is the worst over the corners and temperatures that its row names.

| Row | Limit | Worst figure | Where |
|---|---|---|---|
| Settled phase error, closed loop on transistors, tt | ≤ 25 ps | 4.1 ps | tt |
| Settled phase error, closed loop on transistors | ≤ 25 ps | 13.5 ps (tt 4.1, ff 4.3) | ss |
| Power of the whole IP | ≤ 36 mW | 15.9 mW | tt |
| Lowest frequency within 0.4 to 1.4 V | ≤ 3.9 GHz | 3.833 GHz | ff, -40 °C |
| Highest frequency within 0.4 to 1.4 V | ≥ 4.1 GHz | 4.168 GHz | ss, 125 °C |
| Band overlap | ≥ 0.333 steps | 4.41 steps | ss, 125 °C |
| Reference spur | ≤ -40 dBc | -69.5 dBc | tt |
| Output duty cycle, 30 mismatch samples | 47 to 53% | 49.16 to 50.80% | tt |
| Bandwidth, phase margin, jitter, hold, lock time | see the specification | not built | model, pending |
| Model agreement | ≤ 20% | not built | model, pending |

The planted fault (the pump's sink mirror with twice its unit count) turns the spur row from met to failing in the same run.

Block figures at tt from their own benches (`signoff sim signoff/yardclock.toml NAME --corner tt`, schematic):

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

CI (`.ci/run`) installs the Python packages and runs `make test`. It took 1858 to 1897 s (about 31 minutes) over two runs on this machine with 8 cores, most of it in the three closed-loop runs (about 20 minutes each, in parallel) and the planted fault.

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

The lock transient is from the tt loop run of that CI run, and the tuning curves from `signoff sim signoff/yardclock.toml vco --corner tt --at temp=27` (both schematic).

![Lock transient at tt](doc/plots/lock_transient_tt.png)
![Tuning curves at tt](doc/plots/tuning_curves_tt.png)
