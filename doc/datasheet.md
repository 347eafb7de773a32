# yardclock datasheet

yardclock multiplies a 125 MHz CMOS reference by 32 to give a 3.9 to 4.1 GHz differential CML clock. The band is chosen once at start-up from a 4-bit MIM bank, and a pfet_01v8 varactor tunes within the band over a 0.4 to 1.4 V control window, so that the loop holds one band code from -40 to 125 °C. The start-up logic searches the band, sets the pump trim from where the loop locked, and reports lock and drift. The figures here are from the clean-clone CI run on commit 7f73dc5 (`.ci/run`, which runs `make test`, 1951 s on 8 cores). Every bench that holds the bank simulated its capacitance extraction from layout/yc_bank.py, and the other blocks are schematics with junction areas and estimated wire loads. The model's figures use parameters that its bench measured on the same netlists at each corner.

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

Every figure is from the CI run of `signoff run signoff/yardclock.toml` on commit 7f73dc5, and the table was written from that run's folder by `make results`. Corners are tt (1.8 V, 27 °C), ss (1.71 V, 125 °C, high R and C) and ff (1.89 V, -40 °C, low R and C). Each figure is the worst over the temperatures, supplies and operating points that its row names, and a range where the row has two bounds. A blank cell is a corner that the row does not run. The model's hold runs ramp each corner's process from -40 to 125 °C and back, with a supply step from 1.71 to 1.89 V. "Extracted bank" means that the bench simulated the bank's extraction with every other block as a schematic, and "model, extracted bank" that the loop model ran on parameters measured that way. The rows from `coverage_low` to `logic_route` are the specification's, and the rest are the design's own.

| Row | Limit | tt | ss | ff | Status | Bench | Source |
|---|---|---|---|---|---|---|---|
| `coverage_low` | ≤ 3.9 GHz | 3.611 | 3.448 | 3.767 | pass | `vco` | extracted bank |
| `coverage_high` | ≥ 4.1 GHz | 4.399 | 4.277 | 4.515 | pass | `vco` | extracted bank |
| `band_overlap` | ≥ 0.333 steps | 3.999 | 3.714 | 4.209 | pass | `vco` | extracted bank |
| `bandwidth` | 2.5 to 4 MHz | 2.627 to 3.323 | 2.795 to 3.625 | 2.55 to 3.14 | pass | `model` | model, extracted bank |
| `phase_margin` | ≥ 55 deg | 63.46 | 64.5 | 61.35 | pass | `model` | model, extracted bank |
| `jitter` | ≤ 1.5 ps | 0.5598 | 0.4664 | 0.4244 | pass | `model` | model, extracted bank |
| `jitter_stretch` | ≤ 1 ps (stretch) | 0.5598 | 0.4664 | 0.4244 | pass | `model` | model, extracted bank |
| `spur` | ≤ -40 dBc | -71.84 | -73.59 | -72.7 | pass | `spur` | extracted bank |
| `spur_stretch` | ≤ -45 dBc (stretch) | -71.84 | -73.59 | -72.7 | pass | `spur` | extracted bank |
| `hold_vctl_low` | ≥ 0.4 V | 0.557 | 0.6181 | 0.4962 | pass | `model` | model, extracted bank |
| `hold_vctl_high` | ≤ 1.4 V | 1.196 | 1.096 | 1.132 | pass | `model` | model, extracted bank |
| `hold_slips` | ≤ 0 slips | 0 | 0 | 0 | pass | `model` | model, extracted bank |
| `lock_time` | ≤ 20 us | 14.4 | 14.4 | 14.4 | pass | `model` | model, extracted bank |
| `duty` | 47 to 53% | 49.66 to 50.68 |  |  | pass | `buffer` | schematic |
| `lock_typical` | ≤ 25 ps | 19.82 |  |  | pass | `loop` | extracted bank |
| `lock_corners` | ≤ 25 ps | 19.82 | 23.22 | 7.415 | pass | `loop` | extracted bank |
| `model_agreement` | ≤ 20% | 17.45 | 6.928 | 9.253 | pass | `loop` | extracted bank |
| `power` | ≤ 36 mW | 20.23 |  |  | pass | `loop` | extracted bank |
| `logic_bench` | ≤ 0 failures | 0 |  |  | pass | `logic` | RTL in Icarus |
| `logic_reset` | ≤ 0 outputs | 0 |  |  | pass | `logic` | RTL in Icarus |
| `logic_setup` | ≥ 0 ns | 1.476 |  |  | pass | `flow` | routed logic |
| `logic_hold` | ≥ 0 ns | 0.1054 |  |  | pass | `flow` | routed logic |
| `logic_route` | ≤ 0 violations | 0 |  |  | pass | `flow` | routed logic |
| `loop_start_period` | -2 to 2 ps | -0.025 | 0.079 | 0.063 | pass | `loop` | extracted bank |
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
| `preset_hold` | ≤ 5 mV | 0.001338 | 0.001284 | 0.001373 | pass | `r3_hold` | schematic |
| `pump_offset` | -15 to 15 ps | -13.38 to 27.37 | -26.26 to 30.18 | -12.01 to 23.77 | open | `r7_offset` | extracted bank |
| `step_convergence` | ≤ 0.3 MHz | 0.1544 | 0.1288 | 0.184 | pass | `r8_step` | extracted bank |
| `count_sampling_margin` | ≥ 0 ns | 2.07 |  |  | pass | `flow` | routed logic |
| `saved_parameters` | ≤ 1 ratio | 0.0802 | 0.4379 | 0.0684 | pass | `model` | model, extracted bank |
| `gate_settling` | ≥ 0.97 ratio | 1.07 | 0.9876 | 1.082 | pass | `t1_step` | extracted bank |
| `vctl_node` | 1.7 to 2.1 pF | 1.894 | 1.889 | 1.901 | pass | `tb_lpf` | extracted bank |
| `code0_at_vp` | ≥ 4.068 GHz | 4.325 | 4.195 | 4.45 | pass | `vco` | extracted bank |
| `code15_at_vp` | ≥ 0 MHz | 232.5 | 401.6 | 65.88 | pass | `vco` | extracted bank |
| `gain_sign` | ≤ 0 MHz/V | -44.09 | -38.2 | -62.19 | pass | `vco` | extracted bank |
| `tracking_residual` | ≤ 0.05 V | 0.0109 | 0.0256 | 0.002 | pass | `vco` | extracted bank |
| `preset_leakage` | ≤ 1 nA | 0.03424 | 0.03753 | 0.03241 | pass | `tb_preset` | schematic |
| `preset_leakage_low` | ≤ 1 nA | 0.02657 | 0.02675 | 0.02638 | pass | `tb_preset` | schematic |
| `preset_settling` | ≤ 1 us | 0.304 | 0.4 | 0.168 | pass | `model` | model, extracted bank |
| `preset_settling_transistors` | ≤ 1000 ns | 541.4 | 618.9 | 483.8 | pass | `tb_preset` | schematic |
| `vco_start` | ≥ 0.9 ratio | 0.9797 | 0.9769 | 0.9927 | pass | `tb_vco_core` | extracted bank |
| `window_high_ends` | 1.275 to 1.325 V | 1.294 to 1.301 | 1.294 to 1.303 | 1.294 to 1.3 | pass | `tb_window` | schematic |
| `window_low_ends` | 0.475 to 0.525 V | 0.4949 to 0.4988 | 0.4944 to 0.4987 | 0.4955 to 0.4978 | pass | `tb_window` | schematic |
| `window_hysteresis_low_ends` | ≥ 10 mV | 12.89 | 13.87 | 11.38 | pass | `tb_window` | schematic |
| `pump_mismatch_ends` | ≤ 4% | 2.775 | 2.898 | 3.844 | pass | `tb_cp` | schematic |
| `preset_leakage_low_supply` | ≤ 1 nA | 0.07145 | 0.03753 | 0.2746 | pass | `tb_preset` | schematic |
| `switch_stress` | ≤ 1.95 V | 1.492 | 1.293 | 1.76 | pass | `switch_stress` | extracted bank |
| `switch_trough` | ≥ 0 V | 0.1708 | 0.1693 | 0.1885 | pass | `switch_stress` | extracted bank |
| `charge_linearity` | 0.9 to 1.1 ratio | 0.9667 to 1.024 | 0.9653 to 1.026 | 0.9632 to 1.023 | pass | `charge` | schematic |
| `charge_slope` | 0.95 to 1.05 ratio | 1.017 to 1.025 | 1.015 to 1.02 | 1.022 to 1.024 | pass | `charge` | schematic |

Every row is met at every corner except the pump's own static offset row (`pump_offset`), which reaches +30.2 ps at 0.45 V at ss against 15 ps, from the dummy buffers' systematic offset. The lowest bandwidth, 2.55 MHz at ff against 2.5 MHz, has the least margin, and the settled phase error at ss is 23.22 ps against 25 ps. The transistor loop settles 24 ps below the model's charge table's zero net charge at tt, 15 ps above it at ss and 14 ps below it at ff. At tt and ff the varactor's wells cause it, because they put the tank's second harmonic on vctl (119 mV peak to peak at tt) at a fixed phase of the pump's switching, and at ss the cause is not measured yet. The transistor loop's trajectory fits the model's at 1.174, 0.931 and 0.934 times its loop gain at tt, ss and ff, because the same ripple makes the pump's charge a cycle a staircase in skew, which the model's tables, measured without it, do not carry. If those factors held at every lock point, the lowest bandwidth at ff would be about 2.38 MHz, so that end of the bandwidth row is not shown true of the transistors. signoff/pending gives each reason and doc/failures.rst the runs.

Both stretch rows hold. The jitter is 0.56 ps at tt, 0.44 ps inside its 1.0 ps stretch limit, and the spur -71.8 dBc at tt, 26.8 dB inside its -45 dBc stretch limit.

The gate settling row bounds only the shortfall. The frequency change 10 ns after a 20 mV step overshoots its change after 300 ns by up to 22% (1.222 at ff and 0.7 V, 1.077 at tt, 0.988 at ss), so the oscillator's gain seen by the loop within its bandwidth is up to 22% above the tuning curve's at ff.

The detector and pump deliver charge in proportion to the skew at their ports. Over -400 to +400 ps about the zero-charge skew the charge a cycle stays within 0.963 to 1.027 of the mean DC current times the skew, and near lock its slope is 1.013 to 1.026 times the DC current (`charge_linearity`, `charge_slope`, at -40 and 125 °C and both trims of the table). Those rows hold vctl on 1 nF. The model's tables of the same charge are taken on the loop's own node (the filter and 1.5 pF, its mean held at vctl), where the slope near lock is 0.93 to 0.98 times the DC current, and they set the pump current of its linear loop, noise budget and hold runs.

## Bank

The bank is drawn by layout/yc_bank.py with klayout.db. Each bit is one 5.36 µm MIM unit repeated (1, 2, 4 and 8 a side) with its nfet_01v8_lvt switch and bias resistors, and the varactor sections sit apart from the plates with their couplers and gate resistors. It covers 12 156 µm², and the extraction adds 924 fF of wiring capacitance (`signoff run signoff/bank.toml` in the same CI run, which also passed DRC in KLayout and Magic, LVS in netgen and the band step row, 23.28 fF at ff and 31.18 fF at ss against 23.1 to 33.0 fF). The coil stays a pi model outside the drawn cell.

An off switch's channel nodes are held at vmid, 0.44 of vdd, through its bit's inverter and 10 kΩ bias resistors. vmid comes from two rows of res_high_po below the bits (25.7 and 20 µm, 41 µA at 1.8 V), which add 428 µm² to the drawing (12 156 µm² in `signoff run signoff/bank.toml` on commit d63051b, which passed DRC, LVS and the band step row with 27.17 / 31.18 / 23.28 fF at tt / ss / ff). About 0.9 of the tank's swing reaches these nodes, and with the nodes at vdd an off switch saw up to 2.75 V. The table gives the largest gate-drain or drain-source voltage of any off switch (`switch_stress`, at most 1.95 V) and the lowest channel voltage (`switch_trough`, at least 0 V), with code 0 at 0.4, 0.65, 0.9, 1.15 and 1.4 V, where the swing is largest. They come from `signoff sim signoff/yardclock.toml switch_stress --corner X --at temp=T` on commit d63051b, on the extracted bank, and the last column from the same bench on the bank as drawn before it.

| Corner | Stress, -40 / 125 °C | Lowest channel voltage, -40 / 125 °C | Stress with the nodes at vdd, -40 / 125 °C |
|---|---|---|---|
| tt | 1.215 / 1.492 V | 0.171 / 0.237 V | 2.350 / 2.480 V |
| ss | 1.069 / 1.293 V | 0.169 / 0.252 V | 2.174 / 2.258 V |
| ff | 1.429 / 1.760 V | 0.189 / 0.195 V | 2.553 / 2.748 V |

The gate-drain voltage sets every figure, and the drain-source voltage stays at 1.54 V or less.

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

The loop run starts in the searched band at the predicted lock voltage, with the pump held off for 64 ns and then released with the reference 300 ps late. In the tt run of the CI run on commit 7f73dc5 (extracted bank) the phase error is 19.8 ps after 128 reference cycles, trim -5 on band 7.

![Lock transient at tt](plots/lock_transient_tt.png)
