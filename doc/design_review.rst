Design review
=============

The plan was reviewed before any design work by reviewers who had only the requirements and the plan.
Each fault below comes with the case that shows it, its severity, the fix that was taken into the plan,
and the test or run that covers it in this project. A part that is not built yet is listed in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the band fixed, vctl must follow the whole lock-voltage drift S (about 0.25 V). The
       window budget held only the tracking residual, so at K of 195 MHz/V the span needed was
       1.04 to 1.13 V against 0.9 V.
     - High
     - Budget in volts: (step + 2 x search error) / K_min + S + U must stay within 0.9 V, so K_min
       of at least 205 MHz/V at S = 0.30 V. Vp(T) follows the varactor threshold through a
       pfet_01v8 diode replica.
     - The ``vco`` bench prints ``s_drift_v`` and ``u_residual_v`` (the ``tracking_residual`` row)
       at every corner and both temperature ends, and the model's hold runs give ``hold_vctl_low``
       and ``hold_vctl_high``.
   * - R2
     - The bandwidth row is the closed-loop -3 dB figure, but the crossover was sized instead. With
       14 kohm, 15 pF and 1 pF the -3 dB point was 5.1 to 5.6 MHz, and the margin fell to 52 to 55
       degrees with 5 ns of delay and the varactor on vctl.
     - High
     - Closed-loop -3 dB aimed at 3.0 MHz with R of about 8.5 kohm, C1 of 45 pF and C2 of 1.9 pF
       counting the whole vctl node.
     - ``tb_lpf`` prints the zero, the pole and the whole node (``vctl_node``). The model's
       ``bandwidth`` and ``phase_margin`` rows at every lock point of the hold runs, and a unit test
       of the bandwidth on a loop with a known -3 dB point.
   * - R3
     - Nothing stopped the detector while the preset was on, so the pump pulled vctl through the
       preset switch and a band 40 MHz slow could count 128 and send the search the wrong way.
     - High
     - A ``pump_en`` output of the logic and an ``en`` input on yc_pfd that holds it in reset while
       the preset is on. Both are released together.
     - ``preset_hold`` (``r3_hold``: detector, pump, preset and filter with the feedback 1% slow
       and ``en`` low, vctl within 5 mV of Vp) at every corner. The model searches with the
       preset's measured resistance, and the logic holds ``pump_en`` low while ``preset`` is high.
   * - R4
     - At a fixed output frequency K does not depend on the band code, so a band-indexed pump table
       corrected nothing, while K does vary about 1.5 to 1 with vctl on a plain MOS varactor.
     - High
     - A fixed pump code with the signed TRIM offset, and a varactor split into sections biased at
       offsets so that K stays within 15% from 0.45 to 1.35 V.
     - The ``vco`` bench prints K at Vp - 0.2, Vp and Vp + 0.3 V at both ends, and the model the
       bandwidth at every lock point of the hold runs. The split varactor was replaced by the gain
       trim of T5, and the spread of K stays open in ``signoff/pending``.
   * - R5
     - From code 8 the search reached code 0 without measuring it, so cal_fail stayed low at ss,
       125 C and 128.1 MHz, and a right code 15 at ff was flagged.
     - Medium
     - A fifth window measures a final code of 0 or 15, and cal_fail is set only if that code is
       still on the wrong side, or if lock has not risen 6 us after release with a comparator
       asserted.
     - Logic bench cases with the target beyond each end, with code 0 right and with code 15
       right (``logic_bench``).
   * - R6
     - One slip of the feedback is half a count of the halved clock, so a one-count tolerance let
       three or four slips pass, and the lock flag read high at a 5 MHz offset.
     - Medium
     - The lock detector counts the feedback at full rate through a Gray code with zero tolerance,
       and sets a sticky ``lost_lock`` bit.
     - Logic bench cases with one injected slip at each phase of the halved clock, and one with a
       5 MHz offset (``logic_bench``).
   * - R7
     - Only the reference passed an input gate, and skew plus reset delay times pump mismatch already
       used 20 ps of the 25 ps lock row.
     - Medium
     - Identical input gates on ref and fb, and an offset budget of 15 ps (5 ps of skew, about 120
       ps of reset, at most 4% mismatch from 0.45 to 1.35 V).
     - ``pump_offset`` (``r7_offset``, the locked offset at vctl 0.45, 0.9 and 1.35 V, with ref through
       50 ohm and 200 ps edges and fb driven as the divider drives it) at every corner, which is still
       open, and the ``loop`` bench's settled phase error. Identical input gates were not enough. The
       slow reference edge crossed a high input threshold late at ss, so the input inverters now
       switch near vdd/2 at every corner.
   * - R8
     - Trapezoidal integration at a 5 ps step lowers a 4 GHz oscillator by about 5 MHz, and a start
       that far off moved the phase-error trajectory by 17 to 22% of the step.
     - Medium
     - Coverage figures use a step of 1.25 ps or less, and the oscillator runs that start the loop
       use the loop's own level netlist, loads and 5 ps step.
     - ``step_convergence`` (``r8_step``, the frequency at 5, 2, 1 and 0.5 ps steps) at every corner.
       The loop bench takes its start from the loop deck's own netlist. Its 20 mV start-error case
       (``LOOP_START_ERROR_MV``) is wired in but was not run.

Second review
-------------

A second review of the plan worked six more cases by reading. Each is kept here with what was done. A
rule for a part that is not built yet is the rule that part must follow, and its case stands in
``signoff/pending`` until a test covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Case
     - Failing case
     - Severity
     - Fix or rule
     - Covered by
   * - S1
     - In lock, fb and ref rise within 15 ps of each other, so the lock detector samples the Gray
       count of the feedback just as it changes. As the package warms, the skew of the two clock
       trees can cross the sampling flop's aperture, and a count that steps by 1 or 3 looks like a
       slip and drops lock.
     - Medium
     - The full-rate feedback counter is clocked on the falling edge of fb_clk, about 4 ns from the
       sampling edge, and the crossing and both clock latencies are constrained to keep that margin.
     - The logic counts on the falling edge of fb_clk. The flow times the count into its
       synchroniser against the ref/2 edge with both clock trees propagated and 0.6 ns allowed
       between the two clocks, and the routed logic keeps at least 2.07 ns beyond that on both
       sides at the slow and fast corners (``count_sampling_margin``).
   * - S2
     - An error below 1/128 of the frequency (31 MHz at 4 GHz) slips less often than the 128
       reference cycles that lock needs, so lock rises and falls for ever on an unlocked loop, and
       the 6 us cal_fail check sees it rise.
     - Medium
     - The lock detector is held in reset while pump_en is low. Once lock falls it stays low until a
       restart, and cal_fail is set if a comparator output is asserted then.
     - Logic bench case with a band 20 MHz short at the window edge (``logic_bench``).
   * - S3
     - A count of 127 or 128 in the search picks one of two codes whose lock voltages differ by about
       0.16 V, and a hold run from one starting phase sees only one of them.
     - Medium
     - Each hold case is run on every final code that a count error of one can give, and the
       lowest and highest vctl over all of them are reported.
     - The model's hold runs, on every code that a count error of one gives (``hold_vctl_low``,
       ``hold_vctl_high``, ``hold_slips``).
   * - S4
     - With varactor gates biased through resistors, the tank's common mode no longer sets the lock
       voltage, so an nfet term in the Vp replica tracks falsely, and a gate bias from a supply
       divider moves the lock voltage with the supply.
     - Medium
     - The varactor gates are held at vss through res_high_po, with no supply divider, and the
       replica is the pfet diode alone with the same gate and well connection. A supply change after
       the search still needs the hold runs.
     - Each hold run of the model steps the supply from 1.71 to 1.89 V and back after the search.
       Vp moves 1.8 mV over that range at tt and 125 C (``tb_preset``, schematic).
   * - S5
     - agreement_pct compares trajectories only, so a transistor loop with 1.4 times the model's gain
       reads about 15% and passes, while its bandwidth is over the limit.
     - Medium
     - The figure is the larger of the trajectory difference and the difference in loop gain found
       by fitting the model's gain to the transistor trajectory.
     - ``model_agreement`` from the ``loop`` bench at every corner, with the fitted gain printed
       as ``gain_scale``.
   * - S6
     - A search that rightly ends at code 15 can count 128 or 129 again in the fifth window, which
       sets cal_fail although the loop locks.
     - Medium
     - At code 15, cal_fail is set only if the fifth count is 131 or more. Code 0 keeps its test.
     - Logic bench case with code 15 right at the fast corner (``logic_bench``).

Review of the first cut
-----------------------

The first cut of transistors was reviewed once it locked at the three corners, by reading the netlists,
the plan and the figures of the CI run, with one AC run of the bank. The repairs below are in the design,
and each has a row of ``signoff/yardclock.toml`` or a bench case that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The varactor's 20 kohm gate resistors and 2.6 pF couplers made a lag doublet at 2.4 to 3.1 MHz,
       on the crossover, and the varactor loaded vctl with 1.1 to 1.3 pF more than the filter counted.
       Together they took the margin to 54 to 55 degrees.
     - High
     - Gate resistors of 1 kohm (time constant about 4 ns), and C2 cut to 0.27 pF so that the whole
       vctl node is 1.9 pF with the varactor at its largest.
     - ``gate_settling`` (``t1_step``: a 20 mV step on vctl of yc_vco, the change after 10 ns over
       the change after 300 ns, at least 0.97), ``vctl_node`` (``tb_lpf`` with yc_vco on vctl, the
       node at 2 MHz), and the model's margin at every lock point of the hold runs.
   * - T2
     - The loop bench released the pump while the varactor gates still settled, so the step response
       carried a start-up frequency error of 7 to 8 MHz.
     - Medium
     - The short gate time constant of T1, and a hold with the pump off before the release, which is
       placed from the running feedback phase without restarting the oscillator.
     - The ``loop`` bench prints the feedback period error over the last reference cycle before the
       release (``loop_start_period``), and ``model_agreement`` at every corner.
   * - T3
     - At the budget's gain a hold searched hot and cooled would run past 1.4 V. Only the first cut's
       higher gain near the varactor's edge kept it inside.
     - Medium
     - Vp is placed from the model's hold runs so that the range over the corners, targets, search ends
       and count-error codes is centred near 0.9 V.
     - ``hold_vctl_low`` and ``hold_vctl_high`` from the model's hold runs on every code that a count
       error of one gives, at every corner.
   * - T4
     - At ss no code was fast enough at Vp for 4.1 GHz, so the fifth window would set cal_fail although
       code 0 holds 4.1 GHz inside the window.
     - High
     - At code 0 cal_fail is set only at a fifth count of 125 or less. The bank was widened so that code
       0 at Vp(T) is at least 4.068 GHz and code 15 at most 3.9 GHz plus the smallest step.
     - ``code0_at_vp`` and ``code15_at_vp`` (``vco`` bench at every corner and both temperature ends),
       and the logic bench's case with code 0 right at 127 counts.
   * - T5
     - No pfet_01v8 section with a non-negative gate bias adds gain below the varactor's edge, so the
       split varactor could not flatten K over the lock span, which ran 2:1 against the 1.6:1 that the
       bandwidth row allows.
     - High
     - Two gain comparators on vctl against levels from the preset's replica (about Vp + 0.11 V and
       Vp + 0.24 V) and a trim table of signed pump codes that the sequencer applies before it raises
       lock. The pump's trim spans 0.5 to 1.44 of its nominal current, and its reference rises with
       temperature to follow the fall of K.
     - The ``vco`` bench prints K at Vp - 0.2, Vp and Vp + 0.3 V at both ends, the logic bench has a
       case for each comparator outcome, and the model prints bandwidth and margin at every lock point
       with the trim that the logic sets. The bandwidth row is not met yet (see ``signoff/pending``).
   * - T6
     - At -40 C the tuning curve folded over below 0.5 V, where the varactor accumulates, so a loop
       that reached that region would see its feedback sign reverse.
     - Medium
     - The core's larger swing (6 mA tail) and a varactor of 0.42 um fingers, whose capacitance
       minimum sits about 0.12 V lower than with 5 um fingers, keep K negative over the whole window
       at every corner.
     - ``gain_sign``: the least negative K over 0.4 to 1.4 V, held below zero at every corner and both
       temperature ends.
   * - Window
     - The hi threshold was a fixed share of vdd and moved about 65 mV over the supply range.
     - Medium
     - Both thresholds come from the bias's V/R reference on a regulated res_high_po string.
     - ``window_high``, ``window_low`` and the hysteresis rows from ``tb_window``.

Review of the loop on transistors
---------------------------------

The loop on transistors was reviewed from a clean-clone CI run, by reading every leaf netlist and bench and
by block runs at the corners. P1, P3, P4 and P8 are repaired in the design, each with the rows that cover it.
P2 and P5 to P7 are taken by later work on the oscillator's tail and on the logic, and until then they stand
in ``signoff/pending`` or in the fix column as not built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - Near lock the detector and pump gave 1.7 to 2.3 times their DC current per ps of skew, because
       the detector's reset came from its latches and its late output was a runt whose height followed
       the skew. The model used the DC current, so it reported 2.68 to 3.74 MHz while the transistor loop
       ran at 4.7 to 8.6 MHz.
     - High
     - The reset is sensed on the up and dn outputs themselves and then delayed, so both outputs reach the
       rail at every skew, and the pump's steering pairs are driven from cross-coupled gates, so each pair
       makes before it breaks within the shortest pulse. The model measures the charge a cycle against the
       port skew (model/charge.py) at trim 0 and every code of the trim table, at -40 and 125 C, delivers it
       in the cycle-by-cycle loop, and takes its slope at the zero-charge skew as Icp in the linear loop,
       the noise budget and the hold figures. The loop bench sets the trim from its start.
     - ``charge_linearity`` (0.9 to 1.1 at s0 -400 to +400 ps) and ``charge_slope`` (0.95 to 1.05) from
       the ``charge`` bench at every corner and both temperature ends, ``bandwidth`` and ``phase_margin``
       at every lock point on the measured slope, and ``model_agreement`` and ``lock_corners`` from the
       ``loop`` bench, whose deck runs at reltol 5e-5 because the default let the varactor's charge drift
       onto vctl at each step.
   * - P2
     - The oscillator's tail takes the bias's flicker noise without a filter, so its 1/f3 corner is near
       250 MHz and the free-running oscillator is -98 to -104 dBc/Hz at 1 MHz.
     - High
     - Not built yet: a filtered tail gate with a bypass during the preset, and the phase noise at 1 MHz
       as a row.
     - ``oscillator_noise`` in ``signoff/pending``.
   * - P3
     - No divider bench reached the top of the range or the smallest drive. At ff and -40 °C code 0 runs
       at 4.67 GHz with vctl at 0.4 V, above the last divider sweep, and at ss and 125 °C the tank gives
       code 15 as little as 0.21 V a side. The TSPC bench's clock was ideal, while its real driver gave a
       44% duty at ss and -40 °C, and signoff ran none of the divider benches.
     - Medium
     - ``tb_div_range`` drives five CML, TSPC and static chains from 3.4 to 5.14 GHz (1.1 times the
       highest code 0 at 0.4 V) at 0.18 V a side through 150 ohm. At ss and -40 °C it showed the TSPC
       stage losing edges behind the single-inverter converter, which now has a second inverter.
     - ``cml_divider_range`` and ``tspc_from_cml``, the worst ratio over the five frequencies within
       1.99 to 2.01, at every corner and both temperature ends.
   * - P4
     - An off switch of the bank had its channel held at vdd while about 0.9 of the tank's swing reached
       it, so its gate-drain voltage was 2.48 V at tt and 2.75 V at ff and 125 C, beyond the 1.95 V to
       which the kit's 1.8 V models hold.
     - Medium
     - The off channel nodes are held at 0.44 of vdd from a res_high_po divider in the bank. The peak is
       then 1.76 V at worst and the trough stays above vss, so the junctions stay reverse biased.
     - ``switch_stress`` (at most 1.95 V) and ``switch_trough`` (at least 0 V) from the ``switch_stress``
       bench, code 0 over the window on the extracted bank, at every corner and both temperature ends.
       ``make stress-sweep`` runs every code with an off switch.
   * - P5
     - lock rises for a band that cannot hold the target, while lo is asserted, because lock needs only
       64 slip-free cycles.
     - Medium
     - Not built yet: lock does not rise while the filtered hi or lo is asserted, with logic bench cases
       past the bank's end within the reference range.
     - The logic bench, when built (``signoff/pending``).
   * - P6
     - The register port is timed against ref/2, which no port brings out, so a reference-clocked host can
       miss a one-cycle write.
     - Medium
     - Not built yet: a write strobe synchronised into ref/2, or ref/2 as a port.
     - The logic bench, when built (``signoff/pending``).
   * - P7
     - The flow timed setup at one slow library and fb_clk at 128.1 MHz, while the feedback runs at up to
       146 MHz at the window's top.
     - Medium
     - Not built yet: both slow and both fast libraries timed, and a second exclusive clock on fb_clk at
       about 160 MHz.
     - The ``flow`` bench, when built (``signoff/pending``).
   * - P8
     - The logic bench ran on parameters saved from an older model run (540 ohm of preset resistance
       against 1454 ohm at tt).
     - Low
     - The cases are regenerated by ``make cases`` from the model benches of the present design and name
       the run and commit that made them.
     - ``saved_parameters``: the model bench compares its fresh parameters with the saved case of its
       corner over eleven quantities, each within a stated tolerance.

Review of the sign-off run on a second machine
----------------------------------------------

The sign-off was run as CI runs it, in a clean clone on a second machine of the same kind, and the loop's
records of that run were read with short copies of the loop, R7 and bank decks. Q1, Q2, Q4 and Q5 are
built, and their rows name what still stands open in ``signoff/pending``. Q3 has two recorded attempts that
are not in the design.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - vctl carries 79 to 111 mV peak to peak at 8 GHz in the loop runs, in phase with the feedback edge,
       because yc_lpf's C2 is 11 fF and the varactor's capacitance goes to the tank, not to ground. The
       loop settles where this ripple's charge balances, 11 to 21 ps from the model's zero.
     - High
     - yc_lpf has a wells port. C2 is 0.5 pF of MIM at the pump's output, R3 is 1 kohm of res_high_po
       from there to the varactor's wells, and C1 rose from 45 to 55 pF to win back the margin. The
       model carries R3 and the wells' capacitance in its linear loop, its time step and its noise.
     - ``vctl_ripple`` (at most 10 mV peak to peak at 2f0 and 4f0 on vctl over the judged cycles) and
       ``loop_gain_fit`` (the fitted gain within 0.9 to 1.1) in the loop bench, and ``bandwidth`` and
       ``phase_margin`` with the third pole.
   * - Q2
     - The sign-off took 4425 s on the second machine and lost every model row to the model bench's
       45-minute time-out, because the time-outs were 1.5 to 2 times this machine's own run and the run
       spent about 225 core-minutes.
     - High
     - The loop rows come first, so the loop runs start at once. The loop bench runs one probe at its
       predicted lock voltage and measures its model parameters at its own band, trim and temperature
       ends. The charge, oscillator and block decks drop the points and time steps that no figure reads.
       Every bench's time-out is at least three times its time in the last clean-clone run.
     - The clean-clone CI runs on eight and on four cores given in the README, with every row valued.
   * - Q3
     - r7_offset misses 15 ps at every corner (up to 30.2 ps at ss and 0.45 V), because the two output
       switch pairs have drivers of different topology and on-time, and the dummy node stands off out.
     - High
     - Not built yet. NAND latches for both pairs put the charge slope near lock at 1.15, and a current
       replica left an offset at ff and 0.9 V that is not understood, so the pump keeps its former drivers
       and the reset is not shortened (design failures, "Detector, pump and filter").
     - ``pump_offset`` at every corner and ``switch_on_skew`` (the on-time of the source's out switch
       less the sink's at zero skew, within 5 ps), both in ``signoff/pending``.
   * - Q4
     - At ss the error was still falling by 2.7 ps between cycles 97 to 112 and 113 to 128, because the
       filter's zero sits five times below the crossover, and the model's charge table holds only 0.9 V.
     - Medium
     - The loop run starts vctl and C1 where the 300 ps step leaves the linear loop's slow mode alone,
       and the error is judged on the first 16 cycles after which the model's trajectory stays within
       1 ps of its settled error. The loop bench measures the model's charge table at its lock voltage,
       and the model bench adds the slope near lock at 0.45 and 1.35 V for the trims of the trim table.
     - lock_typical, lock_corners and model_agreement on the settled cycles, ``charge_slope_window``, and
       bandwidth and phase_margin at every lock point on the interpolated slope.
   * - Q5
     - An off bank unit settles through a PMOS whose gate sits below its threshold, so bit 3 took 20 us
       at ss and -40 C, against the search's 0.25 us a code.
     - Medium
     - Each unit's off level is passed from vmid by an nfet_01v8_lvt whose gate an inverter on vdd drives
       high while the bit is off, and the vmid divider's resistors are twice as wide, so the whole bank
       recharges through 5.4 kohm. The drawn bank follows, and its own configuration passes.
     - ``bank_switch_settling``: every bit switched on and off with the tank running, at both
       temperature ends, the channel nodes within 10 mV of their level in at most 0.25 us.
