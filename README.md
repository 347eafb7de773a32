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

The oscillator's frequency falls as vctl rises, because the varactor's wells follow vctl through the filter's R3. The loop level therefore wires the detector's up output to the pump's dn input.

## Tuning plan

The band is searched with vctl held at a preset Vp(T) from a replica of the varactor, so that the lock point keeps its place relative to the varactor's edge whatever the temperature at start-up. The loop then holds one code through the whole ramp. After lock the sequencer reads two comparators of vctl against levels from the same replica and sets the pump trim from a small table in the registers (below, between and above the levels: -5, -4 and -4), and the pump's reference rises with temperature to follow the fall of the oscillator's gain. doc/design_review.rst keeps the review cases that shaped this plan and the test of each.

## Results

The figures below come from one clean-clone CI run of `make test` on this machine, on commit 517ffd1, with an empty HOME (`.ci/run`, 1559 s). It ran `signoff run signoff/yardclock.toml` at tt (1.8 V, 27 °C), ss (1.71 V, 125 °C, high R and C) and ff (1.89 V, -40 °C, low R and C), and the table was written from that run's folder by `make results` (scripts/results.py). Every bench that holds yc_bank simulated the bank's capacitance extraction, with the other blocks as schematics with junction areas and estimated wire loads, and the source column says "extracted bank" for these. The model's rows use parameters that its bench measured on the same netlists at the same corner. Each figure is the worst over the temperatures and operating points that its row names, and a range where the row has two bounds. A blank cell is a corner that the row does not run. The rows of the specification are below, and doc/datasheet.md gives every row of the configuration.

| Row | Limit | tt | ss | ff | Status | Bench | Source |
|---|---|---|---|---|---|---|---|
| `lock_typical` | ≤ 25 ps | 11.14 |  |  | pass | `loop` | extracted bank |
| `lock_corners` | ≤ 25 ps | 11.14 | 11.41 | 1.907 | pass | `loop` | extracted bank |
| `model_agreement` | ≤ 20% | 14.93 | 5.459 | 5.021 | pass | `loop` | extracted bank |
| `power` | ≤ 36 mW | 20.3 |  |  | pass | `loop` | extracted bank |
| `coverage_low` | ≤ 3.9 GHz | 3.611 | 3.448 | 3.767 | pass | `vco` | extracted bank |
| `coverage_high` | ≥ 4.1 GHz | 4.398 | 4.277 | 4.515 | pass | `vco` | extracted bank |
| `band_overlap` | ≥ 0.333 steps | 4.002 | 3.699 | 4.223 | pass | `vco` | extracted bank |
| `bandwidth` | 2.5 to 4 MHz | 2.242 to 3.194 | 2.599 to 3.554 | 2.04 to 2.794 | open | `model` | model, extracted bank |
| `phase_margin` | ≥ 55 deg | 62.68 | 62.18 | 61.24 | pass | `model` | model, extracted bank |
| `jitter` | ≤ 1.5 ps | 0.6281 | 0.5221 | 0.4759 | pass | `model` | model, extracted bank |
| `jitter_stretch` | ≤ 1 ps (stretch) | 0.6281 | 0.5221 | 0.4759 | pass | `model` | model, extracted bank |
| `spur` | ≤ -40 dBc | -74.82 | -77.4 | -75.56 | pass | `spur` | extracted bank |
| `spur_stretch` | ≤ -45 dBc (stretch) | -74.82 | -77.4 | -75.56 | pass | `spur` | extracted bank |
| `hold_vctl_low` | ≥ 0.4 V | 0.5571 | 0.6178 | 0.496 | pass | `model` | model, extracted bank |
| `hold_vctl_high` | ≤ 1.4 V | 1.208 | 1.107 | 1.145 | pass | `model` | model, extracted bank |
| `hold_slips` | ≤ 0 slips | 0 | 0 | 0 | pass | `model` | model, extracted bank |
| `lock_time` | ≤ 20 us | 14.4 | 14.4 | 14.4 | pass | `model` | model, extracted bank |
| `duty` | 47 to 53% | 49.65 to 50.68 |  |  | pass | `buffer` | schematic |
| `logic_bench` | ≤ 0 failures | 0 |  |  | pass | `logic` | RTL in Icarus |
| `logic_reset` | ≤ 0 outputs | 0 |  |  | pass | `logic` | RTL in Icarus |
| `logic_setup` | ≥ 0 ns | 1.476 |  |  | pass | `flow` | routed logic |
| `logic_hold` | ≥ 0 ns | 0.1054 |  |  | pass | `flow` | routed logic |
| `logic_route` | ≤ 0 violations | 0 |  |  | pass | `flow` | routed logic |

The run ended SIGNOFF OPEN. Every row of the specification is met at every corner except the bandwidth, which the model puts at 2.04 to 2.79 MHz at ff and 2.24 to 3.19 MHz at tt against 2.5 MHz. The lowest lock points sit near vctl 0.5 V at 125 °C (2.04 MHz at ff on code 9 at 4.1 GHz, 2.24 MHz at tt on code 10 at 3.9 GHz), and at ff the lock points near 1 V at -40 °C also fall to 2.4 MHz. Two changes of the control node lowered it there. The model's charge tables are now measured at the lock voltage on the node that the pump sees behind R3, and at tt and ss they read 8 to 10% below the running transistor loop's own charge slope near lock (120.2 against 133.8 µA at tt, 121.8 against 133.0 µA at ss), but at ff only 3% below (129.0 against 133.0 µA). The slope near lock at 0.45 V is also 0.92 to 0.94 of its value at 0.9 V at 125 °C (`charge_slope_window`, open). The trim table was placed on the former tables and has not been placed again. The transistor loop's trajectory fits the model's at 1.149, 1.055 and 1.050 times its gain at tt, ss and ff (`loop_gain_fit`, open at tt). At tt the table's low reading explains part of the bandwidth's low end, and at ff it does not, so the row is open on the model and on the transistors alike.

The loop's filter has a real C2 of 0.5 pF at the pump's output and 1 kΩ of res_high_po (R3) to the varactor's wells, so the tank's second harmonic no longer reaches the pump: vctl carries 4.02, 2.18 and 4.55 mV at 2f0 and 4f0 at tt, ss and ff (`vctl_ripple`, at most 10 mV), against 79 to 111 mV with the former 11 fF. The loop run starts C1 where the 300 ps step leaves the loop's slow mode alone, and the settled error is judged on the 16 cycles after the model's tail has decayed within 1 ps: 11.14, 11.41 and 1.91 ps at tt, ss and ff. The transistor loop's mean error still moves to 12.33 ps at tt and 15.18 ps at ss over the run's last 16 cycles, because its charge balance crosses zero 13 to 17 ps away from the model's table there. The pump's own static offset (`pump_offset`, up to 26.1 ps at ss) and the difference of its switches' on-times (`switch_on_skew`, 8.6 to 35.1 ps against 5 ps) are open, with two recorded attempts on the drivers in doc/failures.rst. signoff/pending gives every open item with its figure.

Both stretch rows hold with margin. The jitter is 0.63 ps at tt, 0.37 ps under its 1.0 ps stretch limit, and the spur -74.82 dBc at tt, 29.82 dB under its -45 dBc stretch limit. After every bit switches on or off with the tank running, the bank's channel nodes come within 10 mV of their level in at most 0.121 µs (`bank_switch_settling`, ss at 125 °C), against the band search's 0.25 µs a code. The drawn bank's own configuration, from `signoff run signoff/bank.toml` in the same CI run, passed DRC in KLayout and Magic, LVS in netgen and its band step row. In the same run the planted faults in the pump's trim legs, the logic's search direction and the pump's sink were caught by the trim step, logic bench and pump mismatch rows. The doubled pump sink does not move the spur row, so that entry is listed as open.

`signoff run --release signoff/yardclock.toml` was last run on commit 5db3579, before the control node was rebuilt, and ended SIGNOFF FAIL, because a release carries no open item.

The logic's figures at each corner are in rtl/README.md. The crossings of the supply, temperature and process ranges that CI does not hold are in doc/crossings.rst, with the command that made each table.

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
make results     # the table of every row at each corner from the last signoff run in build/signoff/yardclock
```

Run one bench at one corner while you design:

```
signoff sim signoff/yardclock.toml model --corner ss
signoff sim signoff/yardclock.toml vco --corner ff --at temp=125
```

CI (`.ci/run`) runs scripts/setup.sh and then `make test`. OpenROAD and its flow scripts must already be installed, and the flow bench fails without them. `make test` prints the CPU and wall time of each `signoff run`, and every command bench prints the CPU time of its ngspice runs (`ngspice_cpu_s`) and its own (`cpu_s`) at the end of its log. Judge a change by these CPU times, because the wall time follows the machine's load. The clean-clone runs with an empty HOME gave these figures.

| Run | Commit | Cores | CPU time | Wall time | Verdict |
|---|---|---|---|---|---|
| Before the sign-off was cut down | 70a8c7b | 8 | 13 526 s | 1829 s | SIGNOFF OPEN |
| `.ci/run` | d86e146 | 8 | 7997 s | 1280 s | SIGNOFF OPEN |
| `taskset -c 0-3 bash .ci/run` | 2a90cbd | 4 | 7827 s | 2061 s | SIGNOFF OPEN |
| `.ci/run` | 03c5564 | 8 | 7823 s | 1258 s | SIGNOFF OPEN |
| `.ci/run`, control node rebuilt | 517ffd1 | 8 | 11 284 s | 1559 s | SIGNOFF OPEN |

Every eight-core run is within the 30 minutes that CI aims at. The four-core run stands in for a slower machine, and every row had a value in it and no bench ran out of time. It ran the benches of commit d86e146 and has not been repeated since the control node was rebuilt. Each bench's `minutes` in signoff/yardclock.toml is at least three times its longest time in the eight-core run on commit 517ffd1, and the comment beside it gives both figures. Its longest benches were the loop at ff (22.5 minutes) and the model at tt (17.5 minutes), against time-outs of 75 and 60 minutes. The rebuilt control node brought the CPU time back up to 83% of the figure before the cut, against the half that the sign-off aims at, so signoff/pending lists that aim as open (`ci_cpu_time`) and doc/failures.rst gives the attempts. Of the 11 284 s, the ngspice runs of the loop bench take about 3770 s, those of the model bench about 2270 s (the slopes near lock at 0.45 and 1.35 V among them), the charge bench's six runs about 1460 s and the bank's settling runs about 445 s.

signoff starts the benches in the order of their rows, and the closed-loop rows come first, so the three loop runs start at once. Every ngspice run of the project's command benches waits for one of the machine's cores through lock files in the system's temporary folder. The loop's runs take free cores first and every other run yields at a niceness of 5, so the benches never hold more runs than there are cores. The charge bench's decks on 1 nF step at up to 400 ps and the model's charge tables at up to 100 ps at reltol 1e-5, the spur bench steps at up to 100 ps, R3 runs at reltol 1e-4 with a 400 ps maximum step, and R7 keeps reltol 3e-6 with a 20 ps maximum step. The tuning sweeps run at a 5 ps step with the trapezoidal rule's frequency warp taken out. The drawn bank's configuration passes in a few seconds.

## Files

| Folder | Contents |
|---|---|
| spice/ | One leaf block a file (yc_*.spice), and the levels yc_vco.spice and yc_pll.spice with wire loads |
| layout/ | The bank's drawing script (yc_bank.py), the finger merge of its extraction and its plot |
| benches/ | ngspice testbenches: one per block, the judged buffer deck, the review cases and the crossing corners (crossings.toml) |
| scripts/ | The crossing runner, the logic's flow script (flow.py), the set-up script and the results table of a sign-off run (results.py) |
| flow/ | The logic's OpenROAD flow configuration, its SDC and the two hooks that the flow sources |
| rtl/ | The start-up logic, one module a file, with its user guide (rtl/README.md) |
| tb/ | The logic's Icarus reset test and its cocotb bench |
| model/ | The loop model (params, loop, linear, hold, noise), the command benches and their measurement helpers, and the plots |
| signoff/ | yardclock.toml, bank.toml for the drawn bank, the locked limits, and the pending list |
| tests/ | pytest tests; cases/ holds own inputs (the model's saved corner parameters among them), faults/ the planted faults |
| doc/ | design_review.rst, failures.rst, crossings.rst, datasheet.md, plots/ |

## Model

The model bench (`model`) first measures the blocks at the corner through the same netlists as the other benches: the bank at Vp(T) for every code, K(vctl) of the codes that a search can keep at 3.9, 4.0 and 4.1 GHz at -40 and 125 °C, the pump at every trim code and both temperature ends, the filter and the whole vctl node, the varactor's gate network, Vp(T) and its levels, and the comparators. It also measures the charge that the detector and pump deliver in a cycle against the skew at the detector's ports, wired as at the loop level, at trim 0 (the search's) and every code of the trim table, at both temperature ends and vctl 0.9 V. For the codes of the trim table it also measures the slope near lock at 0.45 and 1.35 V, from short runs of eight skews within 14 ps of each one's estimated zero-charge skew, and the model interpolates the slope between the three voltages. The loop bench's own table is measured at its lock voltage. These charge runs drive the loop's own node (the filter and 1.5 pF for the varactor and the other blocks on vctl, its mean held at vctl through 1 Mohm) at the reference period, and each skew within 16 ps of zero runs for two cycles, of which the second counts. These tables run at reltol 1e-5 with a 100 ps maximum step, which reads the slope within 1% of 3e-6 and 20 ps in half the time. They go side by side with the others, and every run of the model's parameters waits for a free core behind the runs of the other benches. It then runs the loop one reference cycle at a time, and each detector pulse delivers the measured charge for its skew. The linear loop, the noise budget and the hold figures take the charge's slope at its zero as the pump current. With the sensed-reset detector and vctl held on 1 nF that slope is 1.01 to 1.03 times the DC current at every corner and trim (`charge_slope`), where the earlier detector's runt output gave 1.7 to 2.3 times. On the loop's node behind R3 the table's slope near lock reads up to 10% below the running transistor loop's own slope (120.2 against 133.8 µA at tt in the CI run on commit 517ffd1), which signoff/pending lists as open. The hold runs search the band at either temperature end, on every code that a count error of one can give, step the supply from 1.71 to 1.89 V and back, set the trim that the logic would set, and ramp from -40 to 125 °C and back. Bandwidth and phase margin are judged at every lock point that the hold runs visit. Lock time comes from the RTL in Icarus under cocotb, closed around the same model from reset to lock. The jitter is a Leeson estimate from simulated sensitivities and device noise (tank Q from the opened oscillator's phase slope, F and the 1/f³ corner fitted to .noise and 20 to 50 charge kicks), not a noise simulation.

The bench also compares its fresh parameters with the logic bench's saved ones (tests/cases/loop_CORNER.json) and prints the largest difference as a share of its tolerance (saved_parameters). The tolerances are in model/model_bench.py, and a case file that is missing or cannot be read fails the row. Run `make cases` to measure every corner and save the parameters again, and the cases then name the run and the commit that made them. `make placement` measures the charge at every trim code at each corner and prints the trim table that keeps the bandwidth nearest 3 MHz over every lock point of the hold runs.

In the CI run on commit 517ffd1, ngspice took 1079 s for the transistor loop's 1.17 µs at tt, with other runs beside it, and the model took 0.16 s for the same phase step, about 7000 times faster (856 s against 0.097 s at ss, 1191 s against 0.100 s at ff).

![Phase noise by source at tt](doc/plots/phase_noise_tt.png)
![Hold run with the least window margin, ff](doc/plots/hold_ff.png)

## Loop run

The loop bench finds Vp, runs the band search on the oscillator's own level netlist at Vp, and predicts the lock voltage of the chosen code at 4.0 GHz with the loop's 5 ps step. The search's own two runs of the kept code give a first guess, and two runs 30 mV either side of it place the crossing. The oscillator runs of each step run side by side, an ngspice session each, on one thread each. One short run of the loop deck itself then holds the pump off at the prediction, and its feedback period, at the gain of the two fine runs, moves the start to the lock voltage, because the whole deck's operating point can differ from the oscillator runs'. Its gain comparators give the outcome from which the trim is set as the sequencer would. Once the trim is known, the model's parameters are measured in a process of its own, alongside the main run, at that band and trim and at the temperature ends that the model uses at the corner (125 °C at ss, -40 °C at ff, both at tt). The main run holds the trim from its start, because switching the trim bits leaves the pump's charge low for about 100 ns. Where its own comparators read another outcome at the release, it stops there and runs once more from the start with that trim, and the parameter runs start again at it. The loop bench's runs take free cores ahead of the other benches', since its main run is the longest of a sign-off run. A run whose operating point fell back on ngspice's transient fallback, which ignores the deck's .ic lines, fails. It then simulates the whole IP on transistors. The pump is held off for 64 ns while the tank and the varactor gates settle, and the pump is released with the reference 300 ps late, placed from the running feedback phase so that the oscillator is never restarted. The run lasts 120 reference cycles and then 16 more. The filter's zero sits about five times below the crossover, so a step that starts at the lock voltage leaves a slow tail of several ps at the run's end. The run therefore starts vctl and C1 off the lock voltage by the amount at which the 300 ps step puts no weight on the linear loop's slowest mode, from the filter's R and C1 and the pump's DC current at the trim (each run beside the probe) and the start point's gain. The phase error is the largest |t_fb - t_ref| at the detector's ports over the first 16 cycles after which the model's own trajectory on the same start stays within 1 ps of its settled error, and the bench fails where fewer than 16 such cycles are left. The agreement is the larger of the difference between the transistor and model trajectories and the difference of the model's loop gain fitted to the transistor trajectory, as a share of the step. The bench also reads the pump's charge a cycle in the running loop from the filter's charge balance and prints its slope and zero near lock beside the model table's at the same skews (loop_charge_slope_ua, table_charge_slope_ua), which no row judges.

![Lock transient at tt](doc/plots/lock_transient_tt.png)
![Tuning curves at tt](doc/plots/tuning_curves_tt.png)
