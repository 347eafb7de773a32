# yardclock datasheet

yardclock multiplies a 125 MHz CMOS reference by 32 to give a 3.9 to 4.1 GHz differential CML clock. The band is chosen once at start-up from a 4-bit MIM bank, and a pfet_01v8 varactor tunes within the band over a 0.4 to 1.4 V control window, so that the loop holds one band code from -40 to 125 °C. The start-up logic searches the band, sets the pump trim from where the loop locked, and reports lock and drift. The figures here are from the clean-clone CI run on commit 9de7fb4 (`make test`, 1649 s on 8 cores). Every bench that holds the bank simulated its capacitance extraction from layout/yc_bank.py, and the other blocks are schematics with junction areas and estimated wire loads. The model's figures use parameters that its bench measured on the same netlists at each corner.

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

Every figure is from the CI run of `signoff run signoff/yardclock.toml` on commit 9de7fb4. Corners are tt (1.8 V, 27 °C), ss (1.71 V, 125 °C, high R and C) and ff (1.89 V, -40 °C, low R and C). The model's hold runs ramp each corner's process from -40 to 125 °C and back, with a supply step from 1.71 to 1.89 V. "Extracted bank" means the bench simulated the bank's extraction with every other block as a schematic.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| Lowest frequency, -40 / 125 °C | ≤ 3.9 GHz | 3.611 / 3.581 GHz | 3.448 / 3.421 GHz | 3.767 / 3.732 GHz | extracted bank |
| Highest frequency, -40 / 125 °C | ≥ 4.1 GHz | 4.551 / 4.406 GHz | 4.419 / 4.286 GHz | 4.672 / 4.522 GHz | extracted bank |
| Band overlap, -40 / 125 °C | ≥ 0.333 steps | 5.43 / 3.95 | 4.81 / 3.67 | 5.83 / 4.12 | extracted bank |
| Bandwidth, every lock point | 2.5 to 4 MHz | 2.75 to 3.64 MHz | 3.02 to 3.74 MHz | 2.68 to 3.39 MHz | model, extracted bank |
| Phase margin, every lock point | ≥ 55° | 63.6° | 64.1° | 61.5° | model, extracted bank |
| Random jitter, 10 kHz to 62.5 MHz | ≤ 1.5 ps | 0.53 ps | 0.43 ps | 0.41 ps | model estimate, extracted bank |
| Random jitter, stretch | ≤ 1.0 ps | 0.53 ps | 0.43 ps | 0.41 ps | model estimate, extracted bank |
| Reference spur | ≤ -40 dBc | -66.6 dBc | -70.2 dBc | -68.4 dBc | extracted bank |
| Reference spur, stretch | ≤ -45 dBc | -66.6 dBc | -70.2 dBc | -68.4 dBc | extracted bank |
| vctl through the hold runs | 0.4 to 1.4 V | 0.563 to 1.160 V | 0.634 to 1.113 V | 0.505 to 1.142 V | model, extracted bank |
| Slips and band changes in the hold runs | 0 | 0 | 0 | 0 | model, extracted bank |
| Lock from cold start | ≤ 20 µs | 14.4 µs | 14.4 µs | 14.4 µs | model with the RTL |
| Settled phase error, closed loop | ≤ 25 ps | 15.6 ps | 9.2 ps | 1.6 ps | extracted bank |
| Model against transistors | ≤ 20% | 11.5% | 18.5% | 47.5% (open) | model and extracted bank |
| Feedback period before release | -2 to 2 ps | 0.03 ps | 0.15 ps | -0.06 ps | extracted bank |
| Power (judged at tt) | ≤ 36 mW | 19.96 mW | 18.29 mW | 21.48 mW | extracted bank |
| Duty cycle, 30 mismatch samples | 47 to 53% | 49.66 to 50.68% | | | schematic |
| Smallest band step (bit 0 at 0.9 V) | 23.1 to 33.0 fF | 27.41 fF | 31.49 fF | 23.46 fF | extracted bank alone |
| Logic bench failures | 0 | 0 (46 cases, 287 checks) | | | RTL in Icarus around the model |
| Outputs unknown after reset | 0 | 0 | | | RTL in Icarus |
| Logic setup and hold slack, routing | ≥ 0 ns, 0 violations | 1.476 ns, 0.105 ns, 0 violations (slow and fast libraries) | | | routed logic, `flow` |
| Feedback count's sampling margin (S1) | ≥ 0 ns | 2.07 ns | | | routed logic, `flow` |
| Preset settling, model | ≤ 1.0 µs | 0.30 µs | 0.40 µs | 0.17 µs | model, extracted bank |
| Preset settling, transistors, -40 to 125 °C | ≤ 1000 ns | 541 ns | 619 ns | 484 ns | schematic |

Both stretch rows hold with margin. The jitter is 0.47 ps under its 1.0 ps stretch limit at the worst corner, and the spur 21.6 dB under its -45 dBc stretch limit. Power with the bank as a schematic is 19.955 mW at tt (`make power-schematic` on commit be61f6c), within 0.01% of the extracted figure.

The table above is the CI run on commit 9de7fb4. Since then the model delivers the charge a cycle measured on the detector and pump as the loop level wires them, and the loop bench holds the pump trim from the start of its run. Its own runs (`signoff sim signoff/yardclock.toml loop --corner X` on commits 6bab077, a549f21 and 445e0b8, extracted bank) gave an agreement of 14.5%, 7.3% and 6.9% at tt, ss and ff, with fitted gains of 0.86, 0.93 and 0.93 and settled errors of 16.0, 8.9 and 1.4 ps. Near lock the present detector and pump deliver 1.7 to 2.6 times their DC current per ps of skew, so with that slope as the pump current the model's bandwidth is 5.4 to 9.1 MHz over the corners (model benches on commit 445e0b8), and the bandwidth row is open until the detector's late output is a full-rail pulse. The loop runs searched band 7 at tt, band 3 at ss and band 11 at ff, with trim -5, -4 and -5.

## Bank

The bank is drawn by layout/yc_bank.py with klayout.db. Each bit is one 5.36 µm MIM unit repeated (1, 2, 4 and 8 a side) with its nfet_01v8_lvt switch and bias resistors, and the varactor sections sit apart from the plates with their couplers and gate resistors. It covers 11 728 µm², and the extraction adds 922 fF of wiring capacitance (`signoff run signoff/bank.toml` in the same CI run, which also passed DRC in KLayout and Magic and LVS in netgen). The coil stays a pi model outside the drawn cell.

An off switch's channel nodes are held at vmid, 0.44 of vdd, through its bit's inverter and 10 kΩ bias resistors. vmid comes from two rows of res_high_po below the bits (25.7 and 20 µm, 41 µA at 1.8 V), which add 428 µm² to the drawing (12 156 µm² in `signoff run signoff/bank.toml` on commit d63051b, which passed DRC, LVS and the band step row with 27.17 / 31.18 / 23.28 fF at tt / ss / ff). About 0.9 of the tank's swing reaches these nodes, and with the nodes at vdd an off switch saw up to 2.75 V. The table gives the largest gate-drain or drain-source voltage of any off switch (`switch_stress`, at most 1.95 V) and the lowest channel voltage (`switch_trough`, at least 0 V), with code 0 at 0.4, 0.65, 0.9, 1.15 and 1.4 V, where the swing is largest. They come from `signoff sim signoff/yardclock.toml switch_stress --corner X --at temp=T` on commit d63051b, on the extracted bank, and the last column from the same bench on the bank as drawn before it.

| Corner | Stress, -40 / 125 °C | Lowest channel voltage, -40 / 125 °C | Stress with the nodes at vdd, -40 / 125 °C |
|---|---|---|---|
| tt | 1.215 / 1.492 V | 0.171 / 0.237 V | 2.350 / 2.480 V |
| ss | 1.069 / 1.293 V | 0.169 / 0.252 V | 2.174 / 2.258 V |
| ff | 1.429 / 1.760 V | 0.189 / 0.195 V | 2.553 / 2.748 V |

The gate-drain voltage sets every figure, and the drain-source voltage stays at 1.54 V or less.

![Bank layout](plots/bank_layout.png)

## Tuning

At tt and 27 °C the bank spans 3.60 to 4.49 GHz over the window in steps of 33 to 51 MHz (extracted bank, `signoff sim signoff/yardclock.toml vco --corner tt --at temp=27` on commit ca12c51, which also drew the tuning curves below). The lock voltage of a code moves by S = 0.365 V from -40 to 125 °C, and the preset Vp(T) follows all but U = 0.009 V of it (0.994 V at -40 °C, 0.639 V at 125 °C). The gain at Vp is 414 MHz/V at -40 °C and 300 MHz/V at 125 °C at tt (these from the `vco` rows of the CI run, extracted bank), and the pump reference rises with temperature to follow it. After lock the sequencer sets the pump trim from where vctl sits against the gain comparators' levels, with the reset table below -5, between -4 and above -4 (signed codes).

![Tuning curves at tt](plots/tuning_curves_tt.png)

## Hold

The hold run with the least window margin over the three corners is at ff, 4.1 GHz on code 9, searched at 125 °C, where vctl comes within 0.105 V of the window's lower end (model, from the hold runs that the model bench of the CI run on commit 9de7fb4 saved at ff, drawn by `python3 -m model.hold_plot`).

![Hold run at ff](plots/hold_ff.png)

## Noise

The phase noise below is a model estimate at tt from the model bench of the CI run on commit 9de7fb4, on the extracted bank, drawn by `python3 -m model.noise_plot`. The model bench takes the budget at one operating point a corner, the 4.0 GHz lock point of the hold run searched nearest the corner's temperature. The oscillator dominates inside the loop bandwidth and the filter resistor near it. The free-running oscillator is about 20 dB above the jitter budget's -118 dBc/Hz at 1 MHz, from the bias's flicker noise through the tail, and the loop suppresses it.

![Phase noise by source at tt](plots/phase_noise_tt.png)

## Lock

The loop run starts in the searched band at the predicted lock voltage, with the pump held off for 64 ns and then released with the reference 300 ps late. In the tt run of the CI run on commit 9de7fb4 (extracted bank) the phase error settles at 15.6 ps after 128 reference cycles.

![Lock transient at tt](plots/lock_transient_tt.png)
