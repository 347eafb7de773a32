Crossings
=========

The corners that CI runs move process, supply, temperature and the passives together: ss with 1.71 V, 125 °C and
high resistors and capacitors, ff with 1.89 V, -40 °C and low ones. Before the corners count as closed, every
block bench is also run once, outside CI, where the specification's ranges cross the other way. Where a block stops
working or misses a row there, it is mended and the case is kept as a row in CI, or it is listed here as open.

The crossings are the corners of ``benches/crossings.toml`` that the project's own configuration does not have:

.. list-table::
   :header-rows: 1

   * - Name
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_cold
     - ss
     - 1.71 V
     - -40 °C
     - high
   * - ff_hot_low
     - ff
     - 1.71 V
     - 125 °C
     - low
   * - ff_hot
     - ff
     - 1.89 V
     - 125 °C
     - low
   * - ss_low_rc
     - ss
     - 1.71 V
     - 125 °C
     - low
   * - ff_high_rc
     - ff
     - 1.89 V
     - -40 °C
     - high

The PDK takes resistors and capacitors both low or both high, so the last two swap the passives against the
transistors. ff_hot is the fast and hot corner at the high supply, where the pump's up/down balance is furthest off.
The file keeps tt as well, because every bench also runs there as the reference printout.

Running the crossings
---------------------

You run every block bench at every crossing with::

   make crossings

The script (``python3 -m scripts.crossings``) calls ``signoff sim benches/crossings.toml BENCH --corner C`` three
runs at a time, each in its own folder under ``build/crossings/``, and reads the ``name = value`` lines of each
run's log. A bench passes at a crossing when it printed every figure exactly as often as at tt, no figure is
``nan`` or infinite, and every row of ``signoff/yardclock.toml`` (with its included limits) whose figure is that
bench's holds. For a row the worst value is the one with the least margin against its limits. A stretch row is
reported and gates nothing, and a row limited to other corners is not held. The script then rewrites the tables
below and exits non-zero if any run fails.

Note that a crossing runs at its own temperature, so a row with ``at`` temperatures is judged there at the
crossing's temperature. The duty row of the buffer asks for 30 mismatch samples, while a crossing runs the nominal
sample only. ``make crossings`` runs ``make layout`` first, and the benches that hold yc_bank (tb_bank,
tb_vco_core and tb_lpf) run on the bank's extraction with merged fingers, which the tables note as
"extracted yc_bank". Every other block is simulated from its schematic with junction areas and estimated wire loads.

Results
-------

.. crossing tables begin

The tables were written by ``make crossings`` on commit c1a517a in 7 minutes of wall time, 3 runs at a time.

.. list-table:: ss_cold
   :header-rows: 1
   :widths: 14 50 36

   * - Bench
     - Figures
     - Verdict
   * - tb_pfd
     - reset_ps 414.33, inphase_up_ps 309.12, skew_ps -1.5064
     - works (47 s)
   * - tb_cp
     - cp_mismatch_pct 2.898, cp_trim_dnl_lsb 0.019927
     - meets its rows (7 s)
   * - tb_lpf
     - vctl_node_pf 1.8965
     - meets its rows (extracted yc_bank; 6 s)
   * - tb_preset
     - leak_14_na 0.00218, leak_04_na 0.00182, settle_ns 472.22
     - meets its rows (3 s)
   * - tb_vco_core
     - sustain_ratio 0.97681
     - meets its rows (extracted yc_bank; 10 s)
   * - tb_coil
     - l_nh 1.2137, q 12.001
     - works (1 s)
   * - tb_bank
     - lsb_ff 31.57, bank_span_ff 485.97, varactor_span_ff 202.43
     - works (extracted yc_bank; 3 s)
   * - tb_div2_cml
     - ratio 2.0002, duty_pct 52.351, i_ma 0.58682
     - works (7 s)
   * - tb_div2_tspc
     - ratio 2.0008
     - meets its rows (8 s)
   * - tb_div8
     - ratio 8, rise_ps 59.671
     - works (10 s)
   * - tb_div_range
     - cml_ratio 2.0001, tspc_ratio 2.0003
     - meets its rows (23 s)
   * - tb_bias
     - i_cp_ua 15.193, i_pre_ua 9.4231, startup_us 1.1986
     - works (1 s)
   * - tb_outbuf
     - swing_mv 494.7
     - meets its rows (3 s)
   * - tb_window
     - th_hi_v 1.2944, th_lo_v 0.49444, hyst_hi_mv 17.422, hyst_lo_mv 15.223
     - meets its rows (23 s)
   * - buffer
     - duty_pct 49.972
     - meets its rows (2 s)
   * - charge
     - charge_ratio 0.9674, charge_slope_ratio 1.0225
     - meets its rows (47 s)
   * - switch_stress
     - switch_stress_v 1.2152, switch_trough_v 0.3095
     - meets its rows (extracted yc_bank; 12 s)

.. list-table:: ff_hot_low
   :header-rows: 1
   :widths: 14 50 36

   * - Bench
     - Figures
     - Verdict
   * - tb_pfd
     - reset_ps 311.11, inphase_up_ps 260.44, skew_ps -1.2671
     - works (48 s)
   * - tb_cp
     - cp_mismatch_pct 3.4789, cp_trim_dnl_lsb 0.0076297
     - meets its rows (3 s)
   * - tb_lpf
     - vctl_node_pf 1.9
     - meets its rows (extracted yc_bank; 4 s)
   * - tb_preset
     - leak_14_na 0.27458, leak_04_na 0.026737, settle_ns 467.08
     - meets its rows (2 s)
   * - tb_vco_core
     - sustain_ratio 1.0019
     - meets its rows (extracted yc_bank; 9 s)
   * - tb_coil
     - l_nh 1.2137, q 10.001
     - works (1 s)
   * - tb_bank
     - lsb_ff 23.117, bank_span_ff 357.7, varactor_span_ff 149.46
     - works (extracted yc_bank; 3 s)
   * - tb_div2_cml
     - ratio 2.0001, duty_pct 51.279, i_ma 1.2586
     - works (6 s)
   * - tb_div2_tspc
     - ratio 2
     - meets its rows (8 s)
   * - tb_div8
     - ratio 8, rise_ps 59.395
     - works (10 s)
   * - tb_div_range
     - cml_ratio 2.0001, tspc_ratio 2
     - meets its rows (29 s)
   * - tb_bias
     - i_cp_ua 25.818, i_pre_ua 11.253, startup_us 1.0488
     - works (1 s)
   * - tb_outbuf
     - swing_mv 525.55
     - meets its rows (4 s)
   * - tb_window
     - th_hi_v 1.296, th_lo_v 0.49689, hyst_hi_mv 17.946, hyst_lo_mv 11.38
     - meets its rows (22 s)
   * - buffer
     - duty_pct 49.985
     - meets its rows (2 s)
   * - charge
     - charge_ratio 0.9622, charge_slope_ratio 1.0216
     - meets its rows (41 s)
   * - switch_stress
     - switch_stress_v 1.501, switch_trough_v 0.1121
     - meets its rows (extracted yc_bank; 12 s)

.. list-table:: ff_hot
   :header-rows: 1
   :widths: 14 50 36

   * - Bench
     - Figures
     - Verdict
   * - tb_pfd
     - reset_ps 274.6, inphase_up_ps 229, skew_ps -1.0337
     - works (64 s)
   * - tb_cp
     - cp_mismatch_pct 3.8436, cp_trim_dnl_lsb 0.0076247
     - meets its rows (3 s)
   * - tb_lpf
     - vctl_node_pf 1.8992
     - meets its rows (extracted yc_bank; 4 s)
   * - tb_preset
     - leak_14_na 0.032411, leak_04_na 0.026377, settle_ns 484.55
     - meets its rows (2 s)
   * - tb_vco_core
     - sustain_ratio 1.003
     - meets its rows (extracted yc_bank; 10 s)
   * - tb_coil
     - l_nh 1.2137, q 10.001
     - works (1 s)
   * - tb_bank
     - lsb_ff 23.168, bank_span_ff 358.46, varactor_span_ff 149.46
     - works (extracted yc_bank; 4 s)
   * - tb_div2_cml
     - ratio 2.0001, duty_pct 51.563, i_ma 1.5309
     - works (6 s)
   * - tb_div2_tspc
     - ratio 2
     - meets its rows (7 s)
   * - tb_div8
     - ratio 8, rise_ps 53.368
     - works (12 s)
   * - tb_div_range
     - cml_ratio 2.0001, tspc_ratio 2
     - meets its rows (22 s)
   * - tb_bias
     - i_cp_ua 28.466, i_pre_ua 11.514, startup_us 1.052
     - works (1 s)
   * - tb_outbuf
     - swing_mv 545.4
     - meets its rows (5 s)
   * - tb_window
     - th_hi_v 1.296, th_lo_v 0.49689, hyst_hi_mv 17.946, hyst_lo_mv 11.38
     - meets its rows (21 s)
   * - buffer
     - duty_pct 49.986
     - meets its rows (3 s)
   * - charge
     - charge_ratio 0.9645, charge_slope_ratio 1.024
     - meets its rows (46 s)
   * - switch_stress
     - switch_stress_v 1.6715, switch_trough_v 0.125
     - meets its rows (extracted yc_bank; 14 s)

.. list-table:: ss_low_rc
   :header-rows: 1
   :widths: 14 50 36

   * - Bench
     - Figures
     - Verdict
   * - tb_pfd
     - reset_ps 411.99, inphase_up_ps 335.88, skew_ps -1.5761
     - works (68 s)
   * - tb_cp
     - cp_mismatch_pct 3.8656, cp_trim_dnl_lsb 0.01061
     - meets its rows (6 s)
   * - tb_lpf
     - vctl_node_pf 1.8848
     - meets its rows (extracted yc_bank; 4 s)
   * - tb_preset
     - leak_14_na 0.037481, leak_04_na 0.026752, settle_ns 292
     - meets its rows (2 s)
   * - tb_vco_core
     - sustain_ratio 1.0044
     - meets its rows (extracted yc_bank; 8 s)
   * - tb_coil
     - l_nh 1.2137, q 10.001
     - works (1 s)
   * - tb_bank
     - lsb_ff 22.768, bank_span_ff 352.89, varactor_span_ff 155.51
     - works (extracted yc_bank; 3 s)
   * - tb_div2_cml
     - ratio 2.0001, duty_pct 52.948, i_ma 1.0481
     - works (6 s)
   * - tb_div2_tspc
     - ratio 2
     - meets its rows (9 s)
   * - tb_div8
     - ratio 8, rise_ps 71.504
     - works (13 s)
   * - tb_div_range
     - cml_ratio 2, tspc_ratio 2
     - meets its rows (20 s)
   * - tb_bias
     - i_cp_ua 25.436, i_pre_ua 12.111, startup_us 1.0455
     - works (2 s)
   * - tb_outbuf
     - swing_mv 480.42
     - meets its rows (4 s)
   * - tb_window
     - th_hi_v 1.2978, th_lo_v 0.49728, hyst_hi_mv 17.568, hyst_lo_mv 12.55
     - meets its rows (24 s)
   * - buffer
     - duty_pct 49.989
     - meets its rows (3 s)
   * - charge
     - charge_ratio 0.9719, charge_slope_ratio 1.0193
     - meets its rows (45 s)
   * - switch_stress
     - switch_stress_v 1.4971, switch_trough_v 0.1092
     - meets its rows (extracted yc_bank; 13 s)

.. list-table:: ff_high_rc
   :header-rows: 1
   :widths: 14 50 36

   * - Bench
     - Figures
     - Verdict
   * - tb_pfd
     - reset_ps 255.09, inphase_up_ps 191.59, skew_ps -0.93139
     - works (61 s)
   * - tb_cp
     - cp_mismatch_pct 2.518, cp_trim_dnl_lsb 0.014931
     - meets its rows (8 s)
   * - tb_lpf
     - vctl_node_pf 1.9056
     - meets its rows (extracted yc_bank; 7 s)
   * - tb_preset
     - leak_14_na 0.0018199, leak_04_na 0.00218, settle_ns 456.01
     - meets its rows (3 s)
   * - tb_vco_core
     - sustain_ratio 0.96486
     - meets its rows (extracted yc_bank; 9 s)
   * - tb_coil
     - l_nh 1.2137, q 12.001
     - works (1 s)
   * - tb_bank
     - lsb_ff 31.94, bank_span_ff 491.13, varactor_span_ff 201.65
     - works (extracted yc_bank; 3 s)
   * - tb_div2_cml
     - ratio 2, duty_pct 49.664, i_ma 0.69054
     - works (6 s)
   * - tb_div2_tspc
     - ratio 2
     - meets its rows (8 s)
   * - tb_div8
     - ratio 8, rise_ps 45.476
     - works (10 s)
   * - tb_div_range
     - cml_ratio 2, tspc_ratio 2
     - meets its rows (22 s)
   * - tb_bias
     - i_cp_ua 14.926, i_pre_ua 8.6388, startup_us 1.0143
     - works (2 s)
   * - tb_outbuf
     - swing_mv 477.48
     - meets its rows (4 s)
   * - tb_window
     - th_hi_v 1.2931, th_lo_v 0.49483, hyst_hi_mv 18.763, hyst_lo_mv 15.9
     - meets its rows (22 s)
   * - buffer
     - duty_pct 49.972
     - meets its rows (3 s)
   * - charge
     - charge_ratio 1.0286, charge_slope_ratio 1.0292
     - meets its rows (50 s)
   * - switch_stress
     - switch_stress_v 1.2807, switch_trough_v 0.4013
     - meets its rows (extracted yc_bank; 12 s)

.. crossing tables end

Mends
-----

Three blocks missed their rows at the crossings on the schematic of the earlier round, and each was mended in the
block. The cases are kept in CI by the rows ``window_high_ends``, ``window_low_ends``,
``window_hysteresis_low_ends`` and ``pump_mismatch_ends``, which hold tt, ss and ff at -40 and 125 °C, and by
``preset_leakage_low_supply``, which holds them at 125 °C and 1.71 V.

yc_window took its reference from a diode-connected NMOS at a copy of the beta multiplier's current. That voltage
follows the resistor corner through the current, and at ff and 125 °C the bias core's current also rises 15%
from 1.71 to 1.89 V. At the standard corners the transistor and resistor shifts cancel, while at the crossings
they add. The hi threshold was 1.331 to 1.338 V at ss_cold, 1.273 V at ff_hot_low, 1.392 V at ss_low_rc and
1.263 V at ff_high_rc. The window now has its own pnp bandgap, held by a small amplifier and divided down to the
string's regulation voltage, so its thresholds depend on resistor ratios only. Its amplifier's offset reaches vbg
about 7.6 times, so the pair and its loads are large. Under mismatch at tt (12 samples, outside the rows) hi spreads
with a sigma of 14.4 mV and lo with 8.6 mV, against 14.9 and 6.4 mV with the copied Vgs.

yc_cp mirrored its source reference through an NMOS unit whose drain sat on the PMOS diode, so the unit's current
followed the supply. The unit now has an LVT cascode with its gate on ibias, which removes that term, and its width
was set again to centre the balance over the corners.

yc_preset leaked 1.82 nA into vctl at 1.4 V at ff_hot_low, against 1 nA. Its PMOS switch is an LVT device with its
gate at the supply, so with vctl at 1.4 V and the supply at 1.71 V it has only 0.31 V of off drive, and the
standard ff corner holds 125 °C only at 1.89 V. The switch is now 1 µm long at twice the width, which keeps its
on-resistance and cuts the leakage to 0.33 nA.

.. list-table:: Attempts
   :header-rows: 1
   :widths: 12 44 44

   * - Block
     - Change
     - Result
   * - yc_window
     - Bandgap of two pnp legs (1 and 8 devices, 104 kohm each) with a 1.2 µA start-up bleed, divider 17.5 of 29 units
     - hi 1.294 to 1.312 V at tt and ff_hot_low, but at ss_cold the window did not switch at 1.71 and 1.8 V, because the divider drew the bleed and left vbg at 0.27 V with both pnp off
   * - yc_window
     - Bleed raised to 7.5 µA
     - Every crossing met, hi 1.299 to 1.323 V, but tt sat 2 mV from the top limit because the amplifier's offset moved with the driver's current
   * - yc_window
     - Driver halved to the amplifier load's density, PTAT resistor 18.6 to 18.3 µm
     - hi 1.2905 to 1.3137 V, lo 0.493 to 0.503 V and lo hysteresis at least 11.7 mV at every crossing and at tt, ss and ff at -40 and 125 °C, but 12 mismatch samples at tt spread hi with a sigma of 68 mV against 15 mV before, because the amplifier's offset reached vbg 11 times
   * - yc_window
     - Second pnp of 24 devices, PTAT resistor 31 µm, amplifier pair 16/4 µm and loads 8/4 µm, divider 17.5 of 28.5 units
     - hi 1.2931 to 1.3040 V, lo 0.494 to 0.499 V, lo hysteresis at least 11.4 mV, and a mismatch sigma of 14.4 mV on hi at tt (8.6 mV on lo)
   * - yc_cp
     - LVT cascode 8 µm wide on the source reference unit
     - Up current 12% low at every corner, because the unit was pushed towards triode
   * - yc_cp
     - Cascode 32 µm, unit 8.53 µm
     - 2.63% at ff_hot, but 5.62% at ss_low_rc, where the unit still lacked headroom
   * - yc_cp
     - Cascode 96 µm, unit 8.42 µm
     - Worst mismatch 3.84% at ff_hot and 3.87% at ss_low_rc (ff_hot was 4.18%), at most 3.6% elsewhere, tt spur -67.14 dBc
   * - yc_preset
     - PMOS switch 0.5 to 1 µm long at the same width
     - 0.185 nA at ff_hot_low, but the preset settled in 2.74 µs at ss_cold against 2.10 µs, because the switch's resistance doubled
   * - yc_preset
     - PMOS switch 1 µm long and 96 µm wide
     - 0.33 nA at ff_hot_low, 2.22 µs at ss_cold, Vp and the levels unchanged, R3 hold error 0.0003 mV at tt

Open
----

Every bench works and meets its rows at every crossing, with the bank benches on the drawn bank. On the first extraction
of the bank tb_lpf missed the control node row at every crossing and at tt (2.450 to 2.531 pF against 1.7 to
2.1 pF), from about 0.38 pF of wiring on vctl. The redrawn bank, with no upper metal over the varactor's wells,
gives 1.912 to 1.927 pF. Note that the pump's worst mismatch is within 0.2% of its limit at ff_hot and ss_low_rc.
