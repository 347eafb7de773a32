# yardclock datasheet

yardclock multiplies a 125 MHz CMOS reference by 32 to give a 3.9 to 4.1 GHz differential CML clock. The band is chosen once at start-up from a 4-bit MIM bank, and a pfet_01v8 varactor tunes within the band over a 0.4 to 1.4 V control window, so that the loop holds one band code from -40 to 125 °C. The start-up logic searches the band, sets the pump trim from where the loop locked, and reports lock and drift. The figures here are from the CI run on commit c333180, from the schematic or from the model on schematic parameters, with the bank as a schematic. The bank is now drawn (layout/yc_bank.py, 11 728 µm² with 922 fF of wiring capacitance, from `signoff run signoff/bank.toml`, extracted). Every bench that holds it simulates its extraction. These tables are still to be refreshed from a CI run on the drawn bank.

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

The logic's ports, start-up sequence and registers are in rtl/README.md.

## Results

Every figure is from the CI run of `signoff run signoff/yardclock.toml` recorded in the README. Corners are tt (1.8 V, 27 °C), ss (1.71 V, 125 °C, high R and C) and ff (1.89 V, -40 °C, low R and C). The model's hold runs ramp each corner's process from -40 to 125 °C and back, with a supply step from 1.71 to 1.89 V.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| Lowest frequency, -40 / 125 °C | ≤ 3.9 GHz | 3.626 / 3.594 GHz | 3.459 / 3.430 GHz | 3.788 / 3.752 GHz | schematic |
| Highest frequency, -40 / 125 °C | ≥ 4.1 GHz | 4.553 / 4.407 GHz | 4.395 / 4.263 GHz | 4.703 / 4.548 GHz | schematic |
| Band overlap, -40 / 125 °C | ≥ 0.333 steps | 5.54 / 4.08 | 5.11 / 3.83 | 5.94 / 4.24 | schematic |
| Bandwidth, every lock point | 2.5 to 4 MHz | 2.84 to 3.70 MHz | 2.81 to 3.72 MHz | 2.54 to 3.44 MHz | model |
| Phase margin, every lock point | ≥ 55° | 63.4° | 64.2° | 60.7° | model |
| Random jitter, 10 kHz to 62.5 MHz | ≤ 1.5 ps | 0.54 ps | 0.44 ps | 0.40 ps | model estimate |
| Reference spur | ≤ -40 dBc | -67.2 dBc | -67.4 dBc | -67.8 dBc | schematic |
| vctl through the hold runs | 0.4 to 1.4 V | 0.540 to 1.133 V | 0.584 to 1.186 V | 0.538 to 1.177 V | model |
| Slips and band changes in the hold runs | 0 | 0 | 0 | 0 | model |
| Lock from cold start | ≤ 20 µs | 14.4 µs | 14.4 µs | 14.4 µs | model with the RTL |
| Settled phase error, closed loop | ≤ 25 ps | 13.9 ps | 18.8 ps | 1.5 ps | schematic |
| Model against transistors | ≤ 20% | 8.6% | 11.0% | 36.7% (open) | model and schematic |
| Power (judged at tt) | ≤ 36 mW | 19.9 mW | 18.2 mW | 21.4 mW | schematic |
| Duty cycle, 30 mismatch samples | 47 to 53% | 49.66 to 50.68% | | | schematic |

The agreement at ff is open: fitting the model's loop gain to the transistor trajectory there needs 1.37 times the model's gain, while the trajectories themselves differ by 11.5% of the step. The loop runs searched band 7 at tt, band 3 at ss and band 11 at ff, each with trim -5.

## Tuning

At tt the bank spans 3.61 to 4.49 GHz over the window at 27 °C in steps of 34 to 52 MHz (schematic, `signoff sim signoff/yardclock.toml vco --corner tt --at temp=27`). The lock voltage of a code moves by S = 0.37 V from -40 to 125 °C, and the preset Vp(T) follows all but U = 0.013 V of it (0.994 V at -40 °C, 0.639 V at 125 °C). The gain at Vp is 418 MHz/V at -40 °C and 300 MHz/V at 125 °C at tt (these from the `vco` rows of the CI run, schematic), and the pump reference rises with temperature to follow it. After lock the sequencer sets the pump trim from where vctl sits against the gain comparators' levels, with the reset table below -5, between -4 and above -4 (signed codes).

![Tuning curves at tt](plots/tuning_curves_tt.png)

## Hold

The hold run with the least window margin over the three corners is at ff, 3.9 GHz on code 15, searched at 125 °C, where vctl runs from 0.538 to 0.965 V (model, from `make hold-plot CORNER=ff` on tests/cases/loop_ff.json, the parameters that the model bench saved at ff on these blocks).

![Hold run at ff](plots/hold_ff.png)

## Noise

The phase noise below is a model estimate at tt from the model bench's own run (`signoff sim signoff/yardclock.toml model --corner tt`), at band 6, -40 °C and trim -4. The model bench takes the budget at one operating point a corner, the 4.0 GHz lock point of the hold run searched nearest the corner's temperature. The oscillator dominates inside the loop bandwidth and the filter resistor near it. The free-running oscillator is about 20 dB above the jitter budget's -118 dBc/Hz at 1 MHz, from the bias's flicker noise through the tail, and the loop suppresses it.

![Phase noise by source at tt](plots/phase_noise_tt.png)

## Lock

The loop run starts in the searched band at the predicted lock voltage, with the pump held off for 64 ns and then released with the reference 300 ps late. In the tt run of CI the phase error settles at 13.9 ps after 128 reference cycles.

![Lock transient at tt](plots/lock_transient_tt.png)
