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

Every figure is from the CI run of `signoff run signoff/yardclock.toml` on commit d86e146, and the table was written from that run's folder by `make results`. Corners are tt (1.8 V, 27 °C), ss (1.71 V, 125 °C, high R and C) and ff (1.89 V, -40 °C, low R and C). Each figure is the worst over the temperatures, supplies and operating points that its row names, and a range where the row has two bounds. A blank cell is a corner that the row does not run. The model's hold runs ramp each corner's process from -40 to 125 °C and back, with a supply step from 1.71 to 1.89 V. "Extracted bank" means that the bench simulated the bank's extraction with every other block as a schematic, and "model, extracted bank" that the loop model ran on parameters measured that way. The rows from `coverage_low` to `logic_route` are the specification's, and the rest are the design's own.

| Row | Limit | tt | ss | ff | Status | Bench | Source |
|---|---|---|---|---|---|---|---|
| `lock_typical` | ≤ 25 ps | 19.82 |  |  | pass | `loop` | extracted bank |
| `lock_corners` | ≤ 25 ps | 19.82 | 23.05 | 7.133 | pass | `loop` | extracted bank |
| `model_agreement` | ≤ 20% | 17.61 | 7.186 | 10.03 | pass | `loop` | extracted bank |
| `power` | ≤ 36 mW | 20.23 |  |  | pass | `loop` | extracted bank |
| `coverage_low` | ≤ 3.9 GHz | 3.611 | 3.448 | 3.767 | pass | `vco` | extracted bank |
| `coverage_high` | ≥ 4.1 GHz | 4.399 | 4.277 | 4.516 | pass | `vco` | extracted bank |
| `band_overlap` | ≥ 0.333 steps | 3.999 | 3.716 | 4.214 | pass | `vco` | extracted bank |
| `bandwidth` | 2.5 to 4 MHz | 2.61 to 3.324 | 2.824 to 3.669 | 2.547 to 3.131 | pass | `model` | model, extracted bank |
| `phase_margin` | ≥ 55 deg | 63.45 | 64.41 | 61.32 | pass | `model` | model, extracted bank |
| `jitter` | ≤ 1.5 ps | 0.5602 | 0.4677 | 0.4255 | pass | `model` | model, extracted bank |
| `jitter_stretch` | ≤ 1 ps (stretch) | 0.5602 | 0.4677 | 0.4255 | pass | `model` | model, extracted bank |
| `spur` | ≤ -40 dBc | -71.85 | -73.61 | -72.73 | pass | `spur` | extracted bank |
| `spur_stretch` | ≤ -45 dBc (stretch) | -71.85 | -73.61 | -72.73 | pass | `spur` | extracted bank |
| `hold_vctl_low` | ≥ 0.4 V | 0.5581 | 0.6191 | 0.498 | pass | `model` | model, extracted bank |
| `hold_vctl_high` | ≤ 1.4 V | 1.197 | 1.097 | 1.133 | pass | `model` | model, extracted bank |
| `hold_slips` | ≤ 0 slips | 0 | 0 | 0 | pass | `model` | model, extracted bank |
| `lock_time` | ≤ 20 us | 14.4 | 14.4 | 14.4 | pass | `model` | model, extracted bank |
| `duty` | 47 to 53% | 49.65 to 50.68 |  |  | pass | `buffer` | schematic |
| `logic_bench` | ≤ 0 failures | 0 |  |  | pass | `logic` | RTL in Icarus |
| `logic_reset` | ≤ 0 outputs | 0 |  |  | pass | `logic` | RTL in Icarus |
| `logic_setup` | ≥ 0 ns | 1.476 |  |  | pass | `flow` | routed logic |
| `logic_hold` | ≥ 0 ns | 0.1054 |  |  | pass | `flow` | routed logic |
| `logic_route` | ≤ 0 violations | 0 |  |  | pass | `flow` | routed logic |
| `loop_start_period` | -2 to 2 ps | 0.004 | -0.009 | -0.188 | pass | `loop` | extracted bank |
| `charge_linearity` | 0.9 to 1.1 ratio | 0.9684 to 1.024 | 0.9674 to 1.028 | 0.9645 to 1.024 | pass | `charge` | schematic |
| `charge_slope` | 0.95 to 1.05 ratio | 1.019 to 1.025 | 1.02 to 1.024 | 1.022 to 1.024 | pass | `charge` | schematic |
| `pump_offset` | -15 to 15 ps | -13.38 to 27.37 | -26.26 to 30.18 | -12.01 to 23.77 | open | `r7_offset` | extracted bank |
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
| `preset_hold` | ≤ 5 mV | 0.001285 | 0.001352 | 0.001279 | pass | `r3_hold` | schematic |
| `step_convergence` | ≤ 0.3 MHz | 0.1544 | 0.1288 | 0.184 | pass | `r8_step` | extracted bank |
| `count_sampling_margin` | ≥ 0 ns | 2.07 |  |  | pass | `flow` | routed logic |
| `saved_parameters` | ≤ 1 ratio | 0.1167 | 0.7578 | 0.1603 | pass | `model` | model, extracted bank |
| `gate_settling` | ≥ 0.97 ratio | 1.003 | 0.9881 | 1.015 | pass | `t1_step` | extracted bank |
| `vctl_node` | 1.7 to 2.1 pF | 1.894 | 1.889 | 1.901 | pass | `tb_lpf` | extracted bank |
| `code0_at_vp` | ≥ 4.068 GHz | 4.326 | 4.196 | 4.45 | pass | `vco` | extracted bank |
| `code15_at_vp` | ≥ 0 MHz | 232.2 | 401.4 | 65.58 | pass | `vco` | extracted bank |
| `gain_sign` | ≤ 0 MHz/V | -44.02 | -38.18 | -62.41 | pass | `vco` | extracted bank |
| `tracking_residual` | ≤ 0.05 V | 0.0105 | 0.0018 | 0.0015 | pass | `vco` | extracted bank |
| `preset_leakage` | ≤ 1 nA | 0.03424 | 0.03753 | 0.03241 | pass | `tb_preset` | schematic |
| `preset_leakage_low` | ≤ 1 nA | 0.02657 | 0.02675 | 0.02638 | pass | `tb_preset` | schematic |
| `preset_settling` | ≤ 1 us | 0.304 | 0.4 | 0.168 | pass | `model` | model, extracted bank |
| `preset_settling_transistors` | ≤ 1000 ns | 544.6 | 618.7 | 484.5 | pass | `tb_preset` | schematic |
| `vco_start` | ≥ 0.9 ratio | 0.9797 | 0.9768 | 0.9928 | pass | `tb_vco_core` | extracted bank |
| `window_high_ends` | 1.275 to 1.325 V | 1.294 to 1.301 | 1.294 to 1.303 | 1.294 to 1.3 | pass | `tb_window` | schematic |
| `window_low_ends` | 0.475 to 0.525 V | 0.4949 to 0.4988 | 0.4944 to 0.4987 | 0.4955 to 0.4978 | pass | `tb_window` | schematic |
| `window_hysteresis_low_ends` | ≥ 10 mV | 12.89 | 13.87 | 11.38 | pass | `tb_window` | schematic |
| `pump_mismatch_ends` | ≤ 4% | 2.775 | 2.898 | 3.844 | pass | `tb_cp` | schematic |
| `preset_leakage_low_supply` | ≤ 1 nA | 0.07145 | 0.03753 | 0.2746 | pass | `tb_preset` | schematic |
| `switch_stress` | ≤ 1.95 V | 1.457 | 1.295 | 1.671 | pass | `switch_stress` | extracted bank |
| `switch_trough` | ≥ 0 V | 0.2071 | 0.2561 | 0.125 | pass | `switch_stress` | extracted bank |

Every row is met at every corner except the pump's own static offset row (`pump_offset`), which reaches +30.2 ps at 0.45 V at ss against 15 ps, from the dummy buffers' systematic offset. The lowest bandwidth, 2.55 MHz at ff against 2.5 MHz, has the least margin, and the settled phase error at ss is 23.05 ps against 25 ps. The transistor loop settles 24 ps below the model's charge table's zero net charge at tt, 15 ps above it at ss and 14 ps below it at ff. At tt and ff the varactor's wells cause it, because they put the tank's second harmonic on vctl (119 mV peak to peak at tt) at a fixed phase of the pump's switching, and at ss the cause is not measured yet. The transistor loop's trajectory fits the model's at 1.176, 0.928 and 0.926 times its loop gain at tt, ss and ff, because the same ripple makes the pump's charge a cycle a staircase in skew, which the model's tables, measured without it, do not carry. If those factors held at every lock point, the lowest bandwidth at ff would be about 2.38 MHz, so that end of the bandwidth row is not shown true of the transistors. signoff/pending gives each reason and doc/failures.rst the runs.

Both stretch rows hold. The jitter is 0.56 ps at tt, 0.44 ps inside its 1.0 ps stretch limit, and the spur -71.85 dBc at tt, 26.85 dB inside its -45 dBc stretch limit.

The gate settling row bounds only the shortfall. The frequency change 10 ns after a 20 mV step is 0.988 to 1.072 times its change after 300 ns (1.072 at ff and 0.7 V, 1.015 at tt and 0.7 V, 0.988 at ss and 0.7 V), so the oscillator's gain seen by the loop within its bandwidth is up to 7% above the tuning curve's at ff. Each run starts the tail node at the level that a short run of the same oscillator finds, because a start 50 to 160 mV away drifted the frequency for 80 ns and read as an overshoot of up to 22%.

The detector and pump deliver charge in proportion to the skew at their ports. Over -400 to +400 ps about the zero-charge skew the charge a cycle stays within 0.963 to 1.027 of the mean DC current times the skew, and near lock its slope is 1.013 to 1.026 times the DC current (`charge_linearity`, `charge_slope`, at -40 and 125 °C and both trims of the table). Those rows hold vctl on 1 nF. The model's tables of the same charge are taken on the loop's own node (the filter and 1.5 pF, its mean held at vctl), where the slope near lock is 0.93 to 0.98 times the DC current, and they set the pump current of its linear loop, noise budget and hold runs.

## Bank

The bank is drawn by layout/yc_bank.py with klayout.db. Each bit is one 5.36 µm MIM unit repeated (1, 2, 4 and 8 a side) with its nfet_01v8_lvt switch and bias resistors, and the varactor sections sit apart from the plates with their couplers and gate resistors. It covers 12 156 µm², and the extraction adds 924 fF of wiring capacitance (`signoff run signoff/bank.toml` in the same CI run, which also passed DRC in KLayout and Magic, LVS in netgen and the band step row, 23.28 fF at ff and 31.18 fF at ss against 23.1 to 33.0 fF). The coil stays a pi model outside the drawn cell.

An off switch's channel nodes are held at vmid, 0.44 of vdd, through its bit's inverter and 10 kΩ bias resistors. vmid comes from two rows of res_high_po below the bits (25.7 and 20 µm, 41 µA at 1.8 V), which add 428 µm² to the drawing (12 156 µm² in `signoff run signoff/bank.toml` on commit d63051b, which passed DRC, LVS and the band step row with 27.17 / 31.18 / 23.28 fF at tt / ss / ff). About 0.9 of the tank's swing reaches these nodes, and with the nodes at vdd an off switch saw up to 2.75 V. The table gives the largest gate-drain or drain-source voltage of any off switch (`switch_stress`, at most 1.95 V) and the lowest channel voltage (`switch_trough`, at least 0 V), with code 0 at 0.4, 0.65, 0.9, 1.15 and 1.4 V, where the swing is largest. The first two columns come from the CI run on commit d86e146, on the extracted bank, where each case starts the tail node at the running level that a short run finds and reads the switches 10 ns in. The last column comes from the same bench on commit d63051b on the bank as drawn before the nodes moved to vmid, with the tail started at a fixed 0.8 V.

| Corner | Stress, -40 / 125 °C | Lowest channel voltage, -40 / 125 °C | Stress with the nodes at vdd, -40 / 125 °C |
|---|---|---|---|
| tt | 1.337 / 1.457 V | 0.294 / 0.207 V | 2.350 / 2.480 V |
| ss | 1.215 / 1.295 V | 0.310 / 0.256 V | 2.174 / 2.258 V |
| ff | 1.490 / 1.672 V | 0.261 / 0.125 V | 2.553 / 2.748 V |

In the run on commit d63051b the gate-drain voltage set every figure, and the drain-source voltage stayed at 1.54 V or less.

![Bank layout](plots/bank_layout.png)

## Tuning

At tt and 27 °C the bank spans 3.60 to 4.49 GHz over the window in steps of 33 to 51 MHz (extracted bank, `signoff sim signoff/yardclock.toml vco --corner tt --at temp=27` on commit ca12c51, which also drew the tuning curves below). In the CI run on commit 5db3579 (`vco` at tt, extracted bank) the lock voltage of code 7 moves by S = 0.367 V from -40 to 125 °C, and the preset Vp(T) follows all but U = 0.011 V of it (0.994 V at -40 °C, 0.639 V at 125 °C). The gain at Vp is 414 MHz/V at -40 °C and 304 MHz/V at 125 °C, and the pump reference rises with temperature to follow it. After lock the sequencer sets the pump trim from where vctl sits against the gain comparators' levels, with the reset table below -5, between -4 and above -4 (signed codes), placed by `python3 -m model.hold` on the charge slope that the model benches at tt, ss and ff measured at trims -5, -4 and 0 on commit cc73f69 so that the bandwidth stays nearest 3.16 MHz over the lock points of the hold runs.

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

The loop run starts in the searched band at the predicted lock voltage, with the pump held off for 64 ns and then released with the reference 300 ps late. In the tt run of the CI run on commit d86e146 (extracted bank) the phase error is 19.8 ps after 128 reference cycles, trim -5 on band 7, and the plot below is drawn from that run's trajectory.

![Lock transient at tt](plots/lock_transient_tt.png)
