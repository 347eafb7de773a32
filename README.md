# yardclock

yardclock is a 4.0 GHz integer-N charge-pump PLL for the forwarded clock of a die-to-die link, on SKY130 at 1.8 V from -40 to 125 °C. A 125 MHz CMOS reference is multiplied by 32 around an LC oscillator whose band is set once by a 4-bit MIM bank, so that the receiving die can sample with one band code for hours while the package warms. Every analog block is a hand-written SPICE subcircuit on the PDK's own devices, with the coil as a pi model outside the drawn block. The switched bank and its varactor (yc_bank) are drawn by a klayout.db script, checked by KLayout's and Magic's rules, compared by netgen and simulated from their extraction in every bench that holds them. The start-up logic is synthesisable SystemVerilog, and a Python model of the loop, with the logic closed around it in Icarus, gives the rows that the transistors cannot reach in a short run.

```
 ref_in ──► PFD ─up/dn─► CP ──► vctl ─┬─► VCO core + bank + varactor ══╦═► CML buffer ═► clk_p/clk_n
 fb ──────► (en)          ▲ trim  LPF │      (coil pi model outside)    ║
                          │      ▲    ├─► window and gain comparators   ╚═► CML ÷2 ─► TSPC ÷2 ─► static ÷8 ─► fb
        beta-multiplier   │      │    │          │ hi, lo, gain
        bias, V/R pump    │   preset switch, Vp(T) replica and levels
        reference ────────┘          ▲           ▼
                                     └── logic on ref/2: band search, gain trim, lock detector, drift monitor, registers
```

The oscillator's frequency falls as vctl rises, because the varactor's wells sit on vctl. The loop level therefore wires the detector's up output to the pump's dn input.

## Tuning plan

The band is searched with vctl held at a preset Vp(T) from a replica of the varactor, so that the lock point keeps its place relative to the varactor's edge whatever the temperature at start-up. The loop then holds one code through the whole ramp. After lock the sequencer reads two comparators of vctl against levels from the same replica and sets the pump trim from a small table in the registers (below, between and above the levels: -5, -4 and -4), and the pump's reference rises with temperature to follow the fall of the oscillator's gain. doc/design_review.rst keeps the review cases that shaped this plan and the test of each.

## Results

The figures below come from one clean-clone CI run of `make test` on this machine, on commit 9de7fb4, with an empty HOME. It ran `signoff run signoff/yardclock.toml` at tt (1.8 V, 27 °C), ss (1.71 V, 125 °C, high R and C) and ff (1.89 V, -40 °C, low R and C). Every bench that holds yc_bank (`vco`, `spur`, `loop`, `model`, `t1_step`, `r8_step`, `tb_vco_core`, `tb_lpf` and `r7_offset`) simulated the bank's capacitance extraction, with the other blocks as schematics with junction areas and estimated wire loads. The source column says "extracted bank" for these. The model's rows use parameters that its bench measured on the same netlists at the same corner. Each figure is the worst over the corners, temperatures and operating points that its row names.

| Row | Limit | Worst figure (tt / ss / ff) | Source |
|---|---|---|---|
| Lowest frequency within 0.4 to 1.4 V, -40 and 125 °C | ≤ 3.9 GHz | 3.767 GHz at ff, -40 °C | extracted bank, `vco` |
| Highest frequency within 0.4 to 1.4 V, -40 and 125 °C | ≥ 4.1 GHz | 4.286 GHz at ss, 125 °C | extracted bank, `vco` |
| Band overlap | ≥ 0.333 steps | 3.67 steps at ss, 125 °C | extracted bank, `vco` |
| Closed-loop bandwidth, every lock point of the hold runs | 2.5 to 4 MHz | 2.75 to 3.64 / 3.02 to 3.74 / 2.68 to 3.39 MHz | model on the extracted bank, `model` |
| Phase margin, every lock point | ≥ 55° | 63.6 / 64.1 / 61.5° | model on the extracted bank, `model` |
| Random jitter, 10 kHz to 62.5 MHz | ≤ 1.5 ps (stretch 1.0) | 0.53 / 0.43 / 0.41 ps | model estimate on the extracted bank, `model` |
| Reference spur | ≤ -40 dBc (stretch -45) | -66.6 / -70.2 / -68.4 dBc | extracted bank, `spur` |
| Lowest vctl through the hold runs | ≥ 0.4 V | 0.563 / 0.634 / 0.505 V | model on the extracted bank, `model` |
| Highest vctl through the hold runs | ≤ 1.4 V | 1.160 / 1.113 / 1.142 V | model on the extracted bank, `model` |
| Slips and band changes through the hold runs | 0 | 0 / 0 / 0 | model on the extracted bank, `model` |
| Lock from cold start, band search included | ≤ 20 µs | 14.4 / 14.4 / 14.4 µs | model with the RTL, `model` |
| Output duty cycle, 30 mismatch samples | 47 to 53% | 49.66 to 50.68% | schematic, `buffer` at tt |
| Settled phase error, closed loop on transistors | ≤ 25 ps | 15.6 / 9.2 / 1.6 ps | extracted bank, `loop` |
| Model against transistors on a 300 ps step | ≤ 20% | 11.5 / 18.5 / 47.5% (open at ff) | model and extracted bank, `loop` |
| Power of the whole IP | ≤ 36 mW | 19.96 mW at tt (18.29 ss, 21.48 ff) | extracted bank, `loop` |
| Feedback period before release, closed loop | -2 to 2 ps | 0.03 / 0.15 / -0.06 ps | extracted bank, `loop` |
| Logic bench failures | 0 | 0 (46 cases, 287 checks) | RTL in Icarus around the model, `logic` |
| Unknown outputs after reset | 0 | 0 | RTL in Icarus, `logic` |
| Logic setup, hold and routing | no negative slack, no violation | setup 1.476 ns, hold 0.105 ns, 0 violations (worst of the slow and fast libraries) | routed logic, `flow` |
| Feedback count's sampling margin (S1) | ≥ 0 ns | 2.07 ns | routed logic, `flow` |
| Preset settling, both filter nodes to 1 mV | ≤ 1.0 µs | 0.30 / 0.40 / 0.17 µs (model), 541 / 619 / 484 ns (transistors, worst of -40, 27 and 125 °C) | model, `model`, and schematic, `tb_preset` |

Power with every block as a schematic, the bank too, is 19.955 mW at tt (`make power-schematic` on commit be61f6c, 1026 s). The drawn bank's own row, from `signoff run signoff/bank.toml` in the same CI run on its extraction, gives a smallest band step of 27.41 / 31.49 / 23.46 fF against 23.1 to 33.0 fF, with 11 728 µm² of area and 922 fF of wiring capacitance. DRC in KLayout and Magic, LVS in netgen and the extraction passed, and the planted MSB-size fault failed LVS.

The logic's rows come from the `flow` bench of the same CI run, and rtl/README.md gives its figures at each corner.

The open rows and parts are listed in `signoff/pending`, with their best figures and reasons, and the attempts at each are in doc/failures.rst. In the same run the planted trim-order fault in the pump turned the bandwidth row from met to failing, the search-direction fault in the logic failed the logic bench, and the doubled pump sink failed the pump mismatch row. The doubled sink no longer moves the spur row, so that entry is listed as open.

Block figures at tt from the rows of the same CI run. You can rerun any of them with `signoff sim signoff/yardclock.toml BENCH --corner tt`:

| Block | Figure | Value | Source |
|---|---|---|---|
| yc_vco_core, yc_bank | swing of code 15 at 1.4 V after 30 ns against 4.5 to 8 ns (`vco_start`, -40 / 125 °C) | 0.980 / 1.001 | extracted bank |
| yc_bank | least negative K over the window, -40 / 125 °C (`gain_sign`) | -104.6 / -44.1 MHz/V | extracted bank |
| yc_bank | code 0 at Vp(T), code 15 margin below 3.9 GHz plus a step, -40 °C (`code0_at_vp`, `code15_at_vp`) | 4.338 GHz, 233.4 MHz | extracted bank |
| yc_bank | K at Vp, -40 / 125 °C | 414.2 / 299.8 MHz/V | extracted bank |
| yc_vco | frequency change 10 ns after a 20 mV step over that after 300 ns (`gate_settling`) | 0.990 | extracted bank |
| yc_lpf | R, C1, C2 and the whole vctl node at 2 MHz (`vctl_node`) | 8.49 kohm, 45.5 pF, 0.014 pF, 1.894 pF | extracted bank |
| yc_preset | Vp at -40 / 125 °C, tracking residual U (`tracking_residual`) | 0.994 / 0.639 V, 0.009 V | extracted bank, `vco` |
| yc_preset | off-state leakage of both switches at 125 °C, vctl 1.4 / 0.4 V (`preset_leakage`) | 0.034 / 0.027 nA | schematic |
| yc_cp | worst up/down mismatch over 0.45 to 1.35 V and every trim (`pump_mismatch`) | 2.15% | schematic |
| yc_cp | up current at trim -8 / 0 / +7 | 100.7 / 201.1 / 288.7 µA | schematic |
| yc_pfd and yc_cp | locked offset at vctl 0.45 / 1.35 V (`pump_offset`, open) | +13.1 / -20.8 ps | extracted bank |
| yc_window | hi and lo thresholds over 1.71 to 1.89 V, least hysteresis | 1.303 to 1.304 V, 0.499 V, 14.5 mV | schematic |
| yc_div2_tspc | division at 2.5 GHz (`tspc_toggle`) | 2 | schematic |
| yc_outbuf | single-ended swing into 100 fF (`outbuf_swing`) | 580 mV | schematic |
| Oscillator | frequency at 1 against 0.5 ps steps (`step_convergence`) | 0.151 MHz | extracted bank |
| Preset, detector off, fb 1% slow | vctl against Vp (`preset_hold`) | 0.001 mV | schematic |

The crossings of the supply, temperature and process ranges that CI does not hold are in doc/crossings.rst, with the command that made each table.

## Use

You need the SKY130 PDK under `PDK_ROOT`, OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME`, and `signoff`, the sign-off command of this project's machines. Only the last line of `signoff run`, SIGNOFF PASS, is a sign-off. SIGNOFF OPEN means that everything that failed is on the pending list. Every make target that simulates first runs scripts/setup.sh (`make setup`), which installs the Python packages of requirements.txt (numpy, scipy, matplotlib, pytest, cocotb and klayout) and, from Debian's packages, whichever of ngspice, Icarus Verilog, Yosys, Magic, netgen, make, GNU time and KLayout is missing, so `make sim` and `make test` work on a fresh machine as they are.

```
make test        # everything that CI runs: pytest, signoff run on each configuration, the pending list
make sim         # closed loop at tt on transistors, the tuning sweep at 27 °C, and their plots
make logic       # the logic's reset test and its cocotb bench around the model
make flow        # the logic through the OpenROAD flow, its slack at the slow and fast corners and its routing violations
make cases       # the model bench at tt, ss and ff, then tests/cases/loop_*.json from those runs
make hold-plot   # the hold run with the least window margin at CORNER (tt, ss or ff)
make noise-plot  # the model bench at tt, then the phase noise by source
make layout      # the bank's GDS, its extraction and the extraction with parallel fingers merged
make bank-plot   # the bank's layout plot
make stress-sweep  # the off-switch stress of every code with an off switch at CORNER (tt, ss or ff)
make crossings   # every block bench at the crossings of the supply, temperature and process ranges
make power-schematic  # the closed loop at tt with every block, the bank too, from its schematic
```

Run one bench at one corner while you design:

```
signoff sim signoff/yardclock.toml model --corner ss
signoff sim signoff/yardclock.toml vco --corner ff --at temp=125
```

CI (`.ci/run`) runs scripts/setup.sh and then `make test`. OpenROAD and its flow scripts must already be installed, and the flow bench fails without them. The last clean-clone run with an empty HOME, on commit 9de7fb4, took 1649 s (27.5 minutes) on this machine with 8 cores and ended SIGNOFF OPEN, with everything that failed on the pending list. Its spec group took 1252 s, in which the three closed-loop runs on transistors take 11 to 12 minutes each of ngspice and the logic's flow runs on three threads beside them, and its planted faults 374 s, which rerun the spur, pump, model and logic benches. The drawn bank's configuration passed in a few seconds.

## Files

| Folder | Contents |
|---|---|
| spice/ | One leaf block a file (yc_*.spice), and the levels yc_vco.spice and yc_pll.spice with wire loads |
| layout/ | The bank's drawing script (yc_bank.py), the finger merge of its extraction and its plot |
| benches/ | ngspice testbenches: one per block, the judged buffer deck, the review cases and the crossing corners (crossings.toml) |
| scripts/ | The crossing runner and the logic's flow script (flow.py) |
| flow/ | The logic's OpenROAD flow configuration, its SDC and the two hooks that the flow sources |
| rtl/ | The start-up logic, one module a file, with its user guide (rtl/README.md) |
| tb/ | The logic's Icarus reset test and its cocotb bench |
| model/ | The loop model (params, loop, linear, hold, noise), the command benches and their measurement helpers, and the plots |
| signoff/ | yardclock.toml, bank.toml for the drawn bank, the locked limits, and the pending list |
| tests/ | pytest tests; cases/ holds own inputs (the model's saved corner parameters among them), faults/ the planted faults |
| doc/ | design_review.rst, failures.rst, crossings.rst, datasheet.md, plots/ |

## Model

The model bench (`model`) first measures the blocks at the corner through the same netlists as the other benches: the bank at Vp(T) for every code, K(vctl) of the codes that a search can keep at 3.9, 4.0 and 4.1 GHz at -40 and 125 °C, the pump at every trim code and both temperature ends, the filter and the whole vctl node, the varactor's gate network, Vp(T) and its levels, and the comparators. It also measures the charge that the detector and pump deliver in a cycle against the skew at the detector's ports, wired as at the loop level, at trim 0 (the search's) and every code of the trim table, at both temperature ends and vctl 0.9 V. These charge runs are the bench's longest and go side by side with the others. It then runs the loop one reference cycle at a time, and each detector pulse delivers the measured charge for its skew. The linear loop, the noise budget and the hold figures take the charge's slope at its zero as the pump current, because near lock the present detector and pump deliver about twice their DC current per ps of skew. The hold runs search the band at either temperature end, on every code that a count error of one can give, step the supply from 1.71 to 1.89 V and back, set the trim that the logic would set, and ramp from -40 to 125 °C and back. Bandwidth and phase margin are judged at every lock point that the hold runs visit. Lock time comes from the RTL in Icarus under cocotb, closed around the same model from reset to lock. The jitter is a Leeson estimate from simulated sensitivities and device noise (tank Q from the opened oscillator's phase slope, F and the 1/f³ corner fitted to .noise and 20 to 50 charge kicks), not a noise simulation.

The bench also compares its fresh parameters with the logic bench's saved ones (tests/cases/loop_CORNER.json) and prints the largest difference as a share of its tolerance (saved_parameters). The tolerances are in model/model_bench.py, and a case file that is missing or cannot be read fails the row. Run `make cases` to measure every corner and save the parameters again, and the cases then name the run and the commit that made them. `make placement` measures the charge at every trim code at each corner and prints the trim table that keeps the bandwidth nearest 3 MHz over every lock point of the hold runs.

In the CI run on commit 9de7fb4, ngspice took 709 s for the transistor loop's 1.1 µs at tt, and the model took 0.037 s for the same phase step, about 19 000 times faster (671 s against 0.043 s at ss, 699 s against 0.069 s at ff).

![Phase noise by source at tt](doc/plots/phase_noise_tt.png)
![Hold run with the least window margin, ff](doc/plots/hold_ff.png)

## Loop run

The loop bench measures the model's parameters at the corner in a process of its own, alongside the transistor runs, which do not need them. It finds Vp, runs the band search on the oscillator's own level netlist at Vp, and predicts the lock voltage of the chosen code at 4.0 GHz with the loop's 5 ps step; the oscillator runs of each search step and of the start point run side by side, an ngspice session each, on one thread each. Two short runs of the loop deck itself then hold the pump off 15 mV either side of that prediction, and the run starts where the straight line through their feedback periods meets the reference period, because the whole deck's operating point can differ from the oscillator runs'. Their gain comparators give the outcome from which the trim is set as the sequencer would, and the main run holds that trim from its start, because switching the trim bits leaves the pump's charge low for about 100 ns. The run fails if its own comparators read another outcome at the release. A run whose operating point fell back on ngspice's transient fallback, which ignores the deck's .ic lines, fails. It then simulates the whole IP on transistors. The pump is held off for 64 ns while the tank and the varactor gates settle, and the pump is released with the reference 300 ps late, placed from the running feedback phase so that the oscillator is never restarted. The run lasts 112 reference cycles and then the 16 that are judged. The phase error is the largest |t_fb - t_ref| at the detector's ports over those 16 cycles, and the agreement is the larger of the difference between the transistor and model trajectories and the difference of the model's loop gain fitted to the transistor trajectory, as a share of the step. The bench also reads the pump's charge a cycle in the running loop from the filter's charge balance and prints its slope and zero near lock beside the model table's at the same skews (loop_charge_slope_ua, table_charge_slope_ua), which no row judges.

![Lock transient at tt](doc/plots/lock_transient_tt.png)
![Tuning curves at tt](doc/plots/tuning_curves_tt.png)
