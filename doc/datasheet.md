# yardclock datasheet

yardclock multiplies a 125 MHz CMOS reference by 32 to give a 3.9 to 4.1 GHz differential CML clock. The band is chosen once at start-up from a 4-bit MIM bank, and a pfet_01v8 varactor tunes within the band over a 0.4 to 1.4 V control window, so that the loop holds one band code from -40 to 125 °C. The start-up logic searches the band, sets the pump trim from where the loop locked, and reports lock and drift. The figures here are from the clean-clone CI run on commit d86e146 (`.ci/run`, which runs `make test`, 1280 s on 8 cores). Every bench that holds the bank simulated its capacitance extraction from layout/yc_bank.py, and the other blocks are schematics with junction areas and estimated wire loads. The model's figures use parameters that its bench measured on the same netlists at each corner.

## Operating conditions

| Quantity | Value |
|---|---|
| Supply | 1.8 V ± 5% |
| Temperature | -40 to 125 °C |
| Reference | 121.9 to 128.1 MHz CMOS, through a 50 Ω source |
| Division ratio | 32 (÷2 CML, ÷2 TSPC, ÷8 static) |
| Output load | 100 fF on each side |
| Control window | 0.4 to 1.4 V |

## Pins of yc_pll

| Pin | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | 1.8 V and ground |
| ref_in | in | Reference clock |
| pump_en | in | Enables the phase detector, low while preset is high |
| preset | in | Switches Vp(T) onto vctl |
| b3..b0 | in | Band code, 15 is the lowest band |
| t3..t0 | in | Signed pump current trim, t3 weighs -8, 12.5 µA a step, 0 gives 200 µA at tt |
| clk_p, clk_n | out | CML clock to the pad driver |
| fb | out | Divided feedback clock for the logic |
| hi, lo | out | Window comparator, vctl above 1.3 V or below 0.5 V |
| gain_low, gain_high | out | Gain comparators, vctl above Vp + 0.11 V and Vp + 0.24 V |

## Registers

The logic's register port (reg_addr, reg_wdata, reg_we, reg_rdata) runs in the ref/2 domain. Its ports, start-up sequence and bench are in rtl/README.md.

| Address | Name | Write | Read |
|---|---|---|---|
| 0 | CTRL | [0] band override enable, [1] trim override enable, [2] restart, [3] alarm clear | [0] and [1] as written, restart and alarm clear read 0 |
| 1 | BAND | [3:0] band override, [7:4] trim override | [3:0] band in use, [7:4] trim in use |
| 2 | TRIM | [7:6] table index, [3:0] signed entry | [7:6] last index written, [3:0] its entry |
| 3 | STATUS | none | [0] lock, [1] lost_lock (sticky until restart), [2] drift alarm (sticky until alarm clear), [3] cal_done, [4] cal_fail, [5] drift_alarm live, [7:6] gain outcome |

The trim table's reset entries are -5 below the gain comparators' levels, -4 between them and -4 above them.

## Results

Every figure is from the CI run of `signoff run signoff/yardclock.toml` on commit 517ffd1 (the clean-clone CI run of `make test`, 1559 s), and the table was written from that run's folder by `make results`. Corners are tt (1.8 V, 27 °C), ss (1.71 V, 125 °C, high R and C) and ff (1.89 V, -40 °C, low R and C). Each figure is the worst over the temperatures, supplies and operating points that its row names, and a range where the row has two bounds. A blank cell is a corner that the row does not run. The model's hold runs ramp each corner's process from -40 to 125 °C and back, with a supply step from 1.71 to 1.89 V. "Extracted bank" means that the bench simulated the bank's extraction with every other block as a schematic, and "model, extracted bank" that the loop model ran on parameters measured that way. The rows from `coverage_low` to `logic_route` are the specification's, and the rest are the design's own.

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
| `loop_start_period` | -2 to 2 ps | 1.288 | 0.38 | 0.627 | pass | `loop` | extracted bank |
| `vctl_ripple` | ≤ 10 mV | 4.019 | 2.183 | 4.549 | pass | `loop` | extracted bank |
| `loop_gain_fit` | 0.9 to 1.1 | 1.149 | 1.055 | 1.05 | open | `loop` | extracted bank |
| `charge_linearity` | 0.9 to 1.1 ratio | 0.9684 to 1.024 | 0.9674 to 1.028 | 0.9645 to 1.024 | pass | `charge` | schematic |
| `charge_slope` | 0.95 to 1.05 ratio | 1.019 to 1.025 | 1.02 to 1.024 | 1.022 to 1.024 | pass | `charge` | schematic |
| `charge_slope_window` | 0.95 to 1.05 ratio | 0.9429 to 1.007 | 0.9508 to 0.9827 | 0.9209 to 1.012 | open | `charge` | schematic |
| `pump_offset` | -15 to 15 ps | -11.35 to 23.94 | -21.59 to 26.1 | -10.92 to 19 | open | `r7_offset` | extracted bank |
| `switch_on_skew` | -5 to 5 ps | 15.83 to 35.13 | 8.572 to 33.98 | 17.9 to 31.41 | open | `r7_offset` | extracted bank |
| `pump_mismatch` | ≤ 4% | 2.15 | 2.06 | 2.511 | pass | `tb_cp` | schematic |
| `pump_trim_step` | ≤ 0.5 LSB | 0.001781 | 0.01193 | 0.01242 | pass | `tb_cp` | schematic |
| `window_high` | 1.275 to 1.325 V | 1.303 to 1.304 | 1.301 to 1.303 | 1.294 to 1.295 | pass | `tb_window` | schematic |
| `window_low` | 0.475 to 0.525 V | 0.4986 to 0.4993 | 0.4981 to 0.4987 | 0.4955 to 0.4961 | pass | `tb_window` | schematic |
| `window_hysteresis_high` | ≥ 10 mV | 18.74 | 19.08 | 17.63 | pass | `tb_window` | schematic |
| `window_hysteresis_low` | ≥ 10 mV | 14.45 | 13.87 | 14.7 | pass | `tb_window` | schematic |
| `tspc_toggle` | 1.99 to 2.01 ratio | 2 | 2 | 2 | pass | `tb_div2_tspc` | schematic |
| `cml_divider_range` | 1.99 to 2.01 ratio | 2 | 2 | 2 | pass | `tb_div_range` | schematic |
| `tspc_from_cml` | 1.99 to 2.01 ratio | 2 | 2 | 2 | pass | `tb_div_range` | schematic |
| `outbuf_swing` | ≥ 300 mV | 580.4 | 565.5 | 536.9 | pass | `tb_outbuf` | schematic |
| `preset_hold` | ≤ 5 mV | 2.899e-04 | 3.297e-04 | 3.353e-04 | pass | `r3_hold` | schematic |
| `step_convergence` | ≤ 0.3 MHz | 0.1544 | 0.1323 | 0.1797 | pass | `r8_step` | extracted bank |
| `count_sampling_margin` | ≥ 0 ns | 2.07 |  |  | pass | `flow` | routed logic |
| `saved_parameters` | ≤ 1 ratio | 0 | 0 | 0 | pass | `model` | model, extracted bank |
| `gate_settling` | ≥ 0.97 ratio | 1.001 | 0.9877 | 1.014 | pass | `t1_step` | extracted bank |
| `vctl_node` | 2.14 to 2.62 pF | 2.378 | 2.434 | 2.328 | pass | `tb_lpf` | extracted bank |
| `code0_at_vp` | ≥ 4.068 GHz | 4.325 | 4.195 | 4.45 | pass | `vco` | extracted bank |
| `code15_at_vp` | ≥ 0 MHz | 232.2 | 401.3 | 65.59 | pass | `vco` | extracted bank |
| `gain_sign` | ≤ 0 MHz/V | -43.98 | -38.15 | -62.38 | pass | `vco` | extracted bank |
| `tracking_residual` | ≤ 0.05 V | 0.0109 | 0.0254 | 0.002 | pass | `vco` | extracted bank |
| `preset_leakage` | ≤ 1 nA | 0.03424 | 0.03753 | 0.03241 | pass | `tb_preset` | schematic |
| `preset_leakage_low` | ≤ 1 nA | 0.02657 | 0.02675 | 0.02638 | pass | `tb_preset` | schematic |
| `preset_settling` | ≤ 1 us | 0.368 | 0.48 | 0.208 | pass | `model` | model, extracted bank |
| `preset_settling_transistors` | ≤ 1000 ns | 498.9 | 762.1 | 518.5 | pass | `tb_preset` | schematic |
| `vco_start` | ≥ 0.9 ratio | 0.9797 | 0.9768 | 0.9928 | pass | `tb_vco_core` | extracted bank |
| `window_high_ends` | 1.275 to 1.325 V | 1.294 to 1.301 | 1.294 to 1.303 | 1.294 to 1.3 | pass | `tb_window` | schematic |
| `window_low_ends` | 0.475 to 0.525 V | 0.4949 to 0.4988 | 0.4944 to 0.4987 | 0.4955 to 0.4978 | pass | `tb_window` | schematic |
| `window_hysteresis_low_ends` | ≥ 10 mV | 12.89 | 13.87 | 11.38 | pass | `tb_window` | schematic |
| `pump_mismatch_ends` | ≤ 4% | 2.775 | 2.898 | 3.844 | pass | `tb_cp` | schematic |
| `preset_leakage_low_supply` | ≤ 1 nA | 0.07145 | 0.03753 | 0.2746 | pass | `tb_preset` | schematic |
| `switch_stress` | ≤ 1.95 V | 1.457 | 1.295 | 1.672 | pass | `switch_stress` | extracted bank |
| `switch_trough` | ≥ 0 V | 0.2082 | 0.2564 | 0.1269 | pass | `switch_stress` | extracted bank |
| `bank_switch_settling` | ≤ 0.25 us | 0.0917 | 0.1209 | 0.0684 | pass | `bank_settling` | extracted bank |

The run ended SIGNOFF OPEN. The rows not met are the bandwidth (2.04 to 2.79 MHz at ff and 2.24 to 3.19 MHz at tt against 2.5 to 4 MHz), the loop's fitted gain at tt (1.149 against 1.1), the charge slope across the window at 125 °C (0.921 at ff and 0.943 at tt against 0.95), the pump's static offset (up to 26.1 ps at ss against 15 ps) and the difference of the pump switches' on-times (8.6 to 35.1 ps against 5 ps). The model's charge table, measured at the lock voltage on the node that the pump sees behind R3, reads 8 to 10% below the running transistor loop's own slope near lock at tt and ss (120.2 against 133.8 µA at tt) and 3% below at ff, and the trim table was placed on the former tables. signoff/pending gives each open row with its figure and reason.

The filter's C2 of 0.5 pF at the pump's output and R3 of 1 kΩ to the varactor's wells keep the tank's second harmonic off the pump's output (4.02, 2.18 and 4.55 mV at 2f0 and 4f0 at tt, ss and ff, `vctl_ripple`). The settled phase error is 11.14, 11.41 and 1.91 ps on the 16 cycles after the model's tail has decayed within 1 ps, and the transistor loop's mean error moves to 12.33 ps at tt and 15.18 ps at ss over the run's last 16 cycles.

Both stretch rows hold. The jitter is 0.63 ps at tt, 0.37 ps inside its 1.0 ps stretch limit, and the spur -74.82 dBc at tt, 29.82 dB inside its -45 dBc stretch limit.

The gate settling row bounds only the shortfall. The frequency change 10 ns after a 20 mV step is 0.988 to 1.014 times its change after 300 ns (1.001 at tt, 0.988 at ss, 1.014 at ff). Each run starts the tail node at the level that a short run of the same oscillator finds, because a start 50 to 160 mV away drifted the frequency for 80 ns and read as an overshoot of up to 22%.

The detector and pump deliver charge in proportion to the skew at their ports. Over -400 to +400 ps about the zero-charge skew the charge a cycle stays within 0.964 to 1.028 of the mean DC current times the skew, and near lock its slope is 1.019 to 1.025 times the DC current (`charge_linearity`, `charge_slope`, at -40 and 125 °C and both trims of the table, vctl held on 1 nF).

## Bank

The bank is drawn by layout/yc_bank.py with klayout.db. Each bit is one 5.36 µm MIM unit repeated (1, 2, 4 and 8 a side) with its nfet_01v8_lvt switch and bias resistors, and the varactor sections sit apart from the plates with their couplers and gate resistors. It covers 12 156 µm², and the extraction adds 948 fF of wiring capacitance (`signoff run signoff/bank.toml` in the same CI run, which also passed DRC in KLayout and Magic, LVS in netgen and the band step row, with its least step 23.23 fF against 23.1 to 33.0 fF). The coil stays a pi model outside the drawn cell.

An off switch's channel nodes are held at vmid, 0.44 of vdd, through 10 kΩ bias resistors from an off node that an nfet_01v8_lvt passes from vmid. An inverter on vdd drives that device's gate high while the bit is off, so it is fully on (3.9 kΩ in a bank-only deck at ss, -40 °C and 1.71 V, where the former PMOS from vmid with its gate at 0 V measured 1.85 MΩ), and a pull-down on the bit holds the on level. vmid comes from two rows of res_high_po below the bits, 0.7 µm wide (82 µA at 1.8 V), so that every unit recharges through 5.4 kΩ. After every bit switches on or off with the tank running, the channel nodes come within 10 mV of their level in at most 0.121 µs (`bank_switch_settling`, ss at 125 °C in the CI run on commit 517ffd1, against the band search's 0.25 µs a code). About 0.9 of the tank's swing reaches these nodes, and with the nodes at vdd an off switch saw up to 2.75 V. The table gives the largest gate-drain or drain-source voltage of any off switch (`switch_stress`, at most 1.95 V) and the lowest channel voltage (`switch_trough`, at least 0 V), with code 0 at 0.4, 0.65, 0.9, 1.15 and 1.4 V, where the swing is largest. The first two columns come from the CI run on commit 517ffd1, on the extracted bank with the off level passed by the nfet, where each case starts the tail node at the running level that a short run finds and reads the switches 10 ns in. The last column comes from the same bench on commit d63051b on the bank as drawn before the nodes moved to vmid, with the tail started at a fixed 0.8 V.

| Corner | Stress, -40 / 125 °C | Lowest channel voltage, -40 / 125 °C | Stress with the nodes at vdd, -40 / 125 °C |
|---|---|---|---|
| tt | 1.337 / 1.457 V | 0.294 / 0.208 V | 2.350 / 2.480 V |
| ss | 1.213 / 1.295 V | 0.308 / 0.256 V | 2.174 / 2.258 V |
| ff | 1.492 / 1.672 V | 0.263 / 0.127 V | 2.553 / 2.748 V |

In the run on commit d63051b the gate-drain voltage set every figure, and the drain-source voltage stayed at 1.54 V or less.

![Bank layout](plots/bank_layout.png)

## Tuning

At tt and -40 °C the bank spans 3.61 to 4.53 GHz over the window (extracted bank, `vco` at tt and -40 °C in the CI run on commit 517ffd1, which also drew the tuning curves below). In the same run the lock voltage of code 7 moves by S = 0.367 V from -40 to 125 °C, and the preset Vp(T) follows all but U = 0.011 V of it (0.994 V at -40 °C, 0.639 V at 125 °C). The gain at Vp is 413 MHz/V at -40 °C and 299 MHz/V at 125 °C, and the pump reference rises with temperature to follow it. After lock the sequencer sets the pump trim from where vctl sits against the gain comparators' levels, with the reset table below -5, between -4 and above -4 (signed codes), placed by `python3 -m model.hold` on the charge slope that the model benches at tt, ss and ff measured at trims -5, -4 and 0 on commit cc73f69 so that the bandwidth stays nearest 3.16 MHz over the lock points of the hold runs.

![Tuning curves at tt](plots/tuning_curves_tt.png)

## Hold

The hold run with the least window margin over the three corners is at ff, 4.1 GHz on code 9, searched at 125 °C, where vctl comes within 0.096 V of the window's lower end (model, from the hold runs that the model bench of the CI run on commit f98b8d3 saved at ff, drawn by `python3 -m model.hold_plot`).

![Hold run at ff](plots/hold_ff.png)

## Noise

The phase noise below is a model estimate at tt from the model bench of the CI run on commit f98b8d3, on parameters measured with the extracted bank, drawn by `python3 -m model.noise_plot`. The model bench takes the budget at one operating point a corner, the 4.0 GHz lock point of the hold run searched nearest the corner's temperature (band 6 at 1.100 V and -40 °C at tt, trim -4). The oscillator dominates inside the loop bandwidth and the filter resistor near it. The free-running oscillator is -98.6 dBc/Hz at 1 MHz, about 20 dB above the jitter budget's -118 dBc/Hz, from the bias's flicker noise through the tail, and the loop suppresses it.

| Offset | Free-running oscillator | Closed loop, all sources |
|---|---|---|
| 100 kHz | -68.6 dBc/Hz | -106.7 dBc/Hz |
| 1 MHz | -98.6 dBc/Hz | -103.8 dBc/Hz |
| 10 MHz | -128.5 dBc/Hz | -125.1 dBc/Hz |

![Phase noise by source at tt](plots/phase_noise_tt.png)

## Lock

The loop run starts in the searched band near the predicted lock voltage, with the pump held off for 64 ns and then released with the reference 300 ps late. C1 and vctl start off the lock voltage by the amount at which that step leaves the loop's slow mode alone (-9.2 mV at tt). In the tt run of the CI run on commit 517ffd1 (extracted bank) the phase error is 11.14 ps over cycles 63 to 78, after the model's tail has decayed within 1 ps, with trim -5 on band 7, and the plot below is drawn from that run's trajectory.

![Lock transient at tt](plots/lock_transient_tt.png)
