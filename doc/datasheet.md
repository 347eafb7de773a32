# yardclock datasheet

yardclock multiplies a 125 MHz CMOS reference by 32 to give a 3.9 to 4.1 GHz differential CML clock. The band is chosen once at start-up from a 4-bit MIM bank, and a pfet_01v8 varactor tunes within the band over a 0.4 to 1.4 V control window, so that the loop can hold one band code from -40 to 125 °C. The start-up logic, the loop model and the drawn bank are not built yet, and every row that needs them is open (see `signoff/pending`).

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
| pump_en | in | Enables the phase detector; low while preset is high |
| preset | in | Switches Vp(T) onto vctl |
| b3..b0 | in | Band code, 15 is the lowest band |
| t3..t0 | in | Signed pump current trim, 6.25 µA a step, 0 gives 200 µA |
| clk_p, clk_n | out | CML clock to the pad driver |
| fb | out | Divided feedback clock for the logic |
| hi, lo | out | Window comparator, vctl above 1.3 V or below 0.5 V |

## Results

Every figure is from the schematic with junction areas and estimated wire loads, from the CI run of `signoff run signoff/yardclock.toml`. Corners are tt (1.8 V, 27 °C), ss (1.71 V, 125 °C, high R and C) and ff (1.89 V, -40 °C, low R and C).

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| Settled phase error, closed loop | ≤ 25 ps | 4.1 ps | 13.5 ps | 4.3 ps |
| Power (judged at tt) | ≤ 36 mW | 15.9 mW | 14.2 mW | 17.2 mW |
| Reference spur | ≤ -40 dBc | -69.5 dBc | -70.3 dBc | -71.0 dBc |
| Lowest frequency, -40 / 125 °C | ≤ 3.9 GHz | 3.632 / 3.614 GHz | 3.451 / 3.446 GHz | 3.833 / 3.802 GHz |
| Highest frequency, -40 / 125 °C | ≥ 4.1 GHz | 4.431 / 4.355 GHz | 4.221 / 4.168 GHz | 4.640 / 4.541 GHz |
| Band overlap, -40 / 125 °C | ≥ 0.333 steps | 5.35 / 4.74 | 4.71 / 4.41 | 5.82 / 4.99 |
| Duty cycle, 30 mismatch samples | 47 to 53% | 49.16 to 50.80% | | |

The loop runs searched band 6 at tt, band 1 at ss and band 12 at ff. The settled error is mostly the static offset of the detector and pump at the lock voltage, which is largest at ss.

## Tuning

From `signoff sim signoff/yardclock.toml vco --corner tt --at temp=27` (schematic), at tt and 27 °C the bank spans 3.62 to 4.40 GHz over the window in steps of 31 to 44 MHz. Band 7 locks at 4.0 GHz at 0.870 V, and its lock voltage moves from 1.007 V at -40 °C to 0.662 V at 125 °C (S = 0.345 V). The preset voltage Vp of `tb_preset` moves from 1.034 V to 0.731 V over the same span, so it follows all but about 0.04 V of that drift. The gain at the 4.0 GHz points is 198 to 355 MHz/V over codes 4 to 9 and falls towards the window ends, because the varactor is still one section.

![Tuning curves at tt](plots/tuning_curves_tt.png)

## Lock

The loop run starts in the searched band at the predicted lock voltage with the reference 300 ps late. In the tt run of CI the phase error stays within 25 ps from 0.21 µs after the release, and settles at 4.1 ps.

![Lock transient at tt](plots/lock_transient_tt.png)
