Design failures
===============

Each note gives what broke, its cause and its fix. They are kept so that you do not step into the same
hole twice. Figures are from schematic runs at the corner named.

Closed loop
-----------

- The behavioural loop first stopped in its operating point with "Too many iteration passes in event-driven
  circuits". Both flip-flops had their set and reset inputs tied to one node, so the reset fed back on
  itself. Set is now tied low and reset comes from the AND of the two outputs.

- The behavioural loop settled with the feedback 9 to 22 ps late. The bridges into the digital
  flip-flops switched at 1.0 V on the 200 ps reference edge, against the 0.9 V at which the phase error is
  taken. The thresholds now sit at 0.89 and 0.91 V, and the remaining offset of the behavioural detector
  is about 9 ps.

- The first swap (oscillator, bank, coil, dividers, output buffer and bias on transistors, with the
  detector, pump and filter still behavioural) started 34 MHz below 4.0 GHz at the voltage read off an
  early oscillator sweep, which had used 1.25 ps steps and 30 fF stand-ins for the divider and buffer
  inputs. The loop still locked, about 10 ps off from the behavioural detector. The loop bench now takes
  its start voltage from runs of the loop's own level netlist, real loads and 5 ps step.

- The first loop run at ss began 2.2 ns off instead of 300 ps. The pre-run that finds a feedback edge
  had its reference toggling at another phase than the main run, and the CML divider, which leaves
  its balanced operating point on numerical noise, started at another phase in each. The reference now
  stays low until its first edge after the release in both runs, and the bench fails when the first
  phase error is more than 10% away from the 300 ps it asked for.

- The loop at ss settled 13.5 ps late from the 300 ps start, and 2.6 ps late from a 2.2 ns start, at
  the same vctl of 0.81 V. The pump's static offset depends on how well its dummy branch follows out
  (see the pump notes), so the settled error carries part of its history. It is within the 25 ps row,
  and the pump's offset is listed as open.

- The spur bench stopped with an error when a faulty pump could not balance at any skew, which the
  planted-fault check counts as a crash and not as a catch. A pump that cannot balance leaves the loop
  unlocked, so the bench now prints the spur as having no value (nan) and exits normally, and the row
  fails. A failed simulation still stops the bench with an error.

- The transistor loop was released 16 to 24 ns after the tank was kicked, while the varactor gates
  still settled (T2). The bench now holds the pump off for 64 ns and places the release from the
  running feedback phase with the oscillator never restarted. A 40 ns hold left a period error of
  -4.5 ps, because the tank's start pulls 15 to 60 mV from vctl, which recovers through 8.5 kohm.

- With vctl held by a source, the oscillator runs that predict the start ran about 1.6 MHz slower
  than with vctl floating on the filter, a 4 mV start error. The runs now hold the filter's capacitor
  node and are placed at their measured mean vctl.

- The first cut's 13.5 ps at ss was partly luck. The start-up frequency error cancelled part of the
  loop's slow tail, a closed-loop pole near the filter zero with about 230 ns. From a settled start,
  and with the pump trimmed down to -6, the loop was still +20 to +45 ps off after 80 reference
  cycles, in the transistors and in the model alike. The bench now runs 112 cycles before the 16
  that are judged (tt 19.1 ps). At ss it settled at +35 ps, of which about 27 ps is the static
  offset of the detector and pump at the lower current.

- At ff the loop bench's second start-point run hung for 26 minutes. After the ``reset`` between runs
  the operating point failed through gmin and source stepping, and ngspice's transient operating
  point never finished. More iterations and steps did not help. ``rshunt=1e12`` (1 Tohm from every
  node to ground, under 2 pA) lets every run converge, and the loop deck uses it throughout.

- The agreement of the model with the transistor loop is 8.6% at tt and 11.0% at ss, but 36.7% at ff
  in the CI run, where the transistor trajectory needs 1.37 times the model's loop gain (trajectory
  difference 11.5%). The ff lock point sits at 1.054 V, 0.07 V above Vp at -40 C, where K changes fastest with
  vctl. The cause is not found yet, and the row stays open.

- At ff the loop bench failed in CI: the two probes 15 mV either side of the lock voltage read the gain
  comparators as between, and the main run, which starts at the lock voltage itself, read below at the
  hold. The probes had straddled a comparator level. The trim is now set from a third probe that runs
  the main run's own deck up to the hold, from the same start, so the two read the same comparators
  (ff: between at the probes, below at the start, trim -5 either way).

- With the sensed-reset detector and the trim table -5 / -5 / -4 the loop at ss settled to 35.0 ps after
  128 cycles, still falling toward about +32 ps (tt 14.7 ps, ff 2.0 ps, CI-equivalent run of ``make
  test`` on commit 1f1f750), against 9.2 ps with the old detector. The filter's charge balance puts the
  loop's zero net charge at +24.1 ps, where the detector and pump deck gives -0.9 ps at 0.9 V and the
  r7_offset deck at the lock point (0.765 V, trim -5) +8.5 ps. Holds of the loop deck at ss with the
  pump disabled, and with the preset, the window comparators or the pump taken off vctl in turn, all
  moved 0.16 to 0.27 uA onto vctl and C1 from 100 to 450 ns. Without the pump the current stayed at
  0.27 uA up to 1.45 us, so it is steady, and with yc_vco's vctl pin held by a source of its own the
  filter's vctl moved less than 0.01 mV. The current therefore leaves yc_vco's vctl pin, where only the
  bank's varactor and wiring capacitance hang, while the tank runs. The current is not in the device.
  The kit's pfet_01v8 has gate tunnelling off (igcmod and igbmod 0) and a charge-based capacitance model,
  so no DC path joins its gate to its channel. ``make varactor-drift`` drives one varactor section's gate
  with a 4 GHz sine of 0.8 V at ss and 125 C and leaves its source, drain and bulk on a floating 100 pF
  at 0.766 V. The 100 pF charged at a steady 0.25 uA at the loop's 5 ps step and the default reltol of
  1e-3, 1.46 uA at a 1 ps step, and 0.11, 0.042 and 0.007 uA at 5 ps and reltol 1e-4, 5e-5 and 1e-5,
  while a linear 1 pF in the varactor's place moved it by under 0.004 uA. Gear integration gave the same,
  and abstol, vntol, chgtol and bypass did not move it. Each step's Newton solution stops within reltol
  on the same side of the varactor's sharply bent charge, so the error adds up while the tank runs. The
  source currents of the earlier single-section runs (+1.06 uA at ss, -1.03 uA at tt, -5.58 uA at ff)
  were no DC current either, since a linear capacitor read -1.4 uA in the same averaged measure. The loop
  deck now runs at reltol 5e-5 with the KLU solver. At ss (``signoff sim signoff/yardclock.toml loop
  --corner ss``) the loop's zero net charge moved from +24.1 to +10.7 ps, near the +8.5 ps that r7_offset
  gives at the lock point, the phase error after 128 cycles fell from 35.0 to 24.8 ps and the agreement
  from 21.1 to 17.4%. In a 60 ns run of the loop deck at tt, reltol 5e-5 with KLU took 8% longer than
  reltol 1e-3 with the default solver, and the main run at ss took 1300 s.

- The transistor loop settles 26 ps below the detector and pump deck's zero net charge at tt, and 11 ps
  above and 17 ps below it at ss and ff (CI run on commit 37c65b1, zero net charge from the filter's
  charge balance: -21.0, +10.7 and -11.3 ps against the charge table's +5.4, -0.7 and +5.6 ps). Over the
  last 80 cycles the transistor trajectory at tt runs a steady 30 to 33 ps below the model's. The pump's
  bias is not the cause: in a 450 ns run of the tt loop deck with the pump on a yc_bias of its own the
  trajectory moved by 0.3 ps at most. The tank's second harmonic is. The varactor's wells sit on vctl,
  which holds only the varactor and 11 fF of filter capacitance before the 8.5 kohm resistor, so vctl
  carries 119 mV peak to peak at 8 GHz while the tank runs (tt, hold). The pump switches at a fixed
  phase of that ripple, because both detector inputs are locked to the tank through the divider, so
  the charge that its switches share with out is not averaged away, whereas the detector and pump deck
  holds out on 1 nF. In a scratch run of the whole tt loop with 1 kohm of res_high_po between the pump's
  output and the varactor's wells and 1 pF of MIM on the pump's side, the error after 128 cycles was
  +18.9 ps and still falling, against -19.8 ps without, so the ripple moves the loop's static skew by
  about 40 ps. That network would also lower the phase margin, which is 61.5 degrees at worst against 55,
  by about 10 degrees (estimated from the larger C2 and the new pole, not run in the model), so the filter
  must be placed again around it before it can go into yc_pll. Until then the difference stands in signoff/pending.

- The same isolation was then tried as the design would carry it, 1 kohm of res_high_po in yc_vco
  between vctl and the varactor's wells and the filter's C2 raised from 11 fF to 0.5 pF, which a linear
  estimate puts at 3.4 to 4.6 degrees of phase margin (``signoff sim signoff/yardclock.toml loop
  --corner X`` on a scratch branch, extracted bank, the model's part not run because its gate-network
  fit does not hold the new pole). After 128 cycles the error moved from -19.8 to +17.4 ps at tt, from
  -6.8 to +1.5 ps at ff and from +22.4 to +23.8 ps at ss, so the transistor loop now ends within 8 ps
  of the model's trajectory of the CI run on commit 456d683 at tt and 5 ps at ff, but at ss still 17 ps
  above it. The settled phase
  error rose at ss from 24.75 to 25.08 ps, outside lock_corners, and fell at tt from 19.8 to 19.6 ps and
  at ff from 7.4 to 3.0 ps. The isolation was not kept, since it fails a met row, and the ss difference
  has another cause that is not measured yet. It is not the varactor's numerical drift, because the
  loop deck at reltol 1e-5, with trtol raised by the same factor, gave 19.79, 24.65 and 8.15 ps at tt, ss
  and ff against 19.82, 24.75 and 7.42 ps at 5e-5.

- The isolation then went into yc_lpf, with C2 of 0.5 pF of MIM at the pump's output, R3 of 1 kohm of
  res_high_po to the wells and C1 raised from 45 to 55 pF for the margin. In the loop bench on commit
  a7c9546 (``signoff sim signoff/yardclock.toml loop --corner X``, schematic bank) vctl carries 3.95 mV at
  tt and 2.17 mV at ss at 2f0 and 4f0, the fitted gain is 1.060 and 1.010, the agreement 6.3 and 6.1%
  and the settled error 20.62 and 23.40 ps. At ff on commit c6e9217 the same figures are 4.59 mV, 0.959,
  4.1% and 6.76 ps. The model bench at tt on the same commit missed the
  bandwidth row. Its lowest lock points (3.9 GHz from 125 C on code 10, vctl 0.56 V at 1.71 and 1.89 V)
  read 2.47 to 2.49 MHz against 2.5 MHz, and the phase margin is 62.4 degrees at worst. The charge
  table, now measured with the node's 1.5 pF behind R3, gives a slope near lock up to 10% below the
  previous case, while the loop's own charge slope is 134.6 µA against the table's 121.8 µA at tt. On
  that run's parameters a 4% larger R would put the lowest tt bandwidth at 2.58 MHz (the hold points
  recomputed in a scratch script), but ss and ff were not run with it, so R is unchanged.

- The charge tables hold the pump's output on 1 nF, while in the loop it drives vctl with about 1.5 pF
  before the filter resistor, so each pulse moves out by millivolts while the switches steer. In a
  scratch run of the charge deck at trim -5 and the loop's lock voltage, with yc_lpf and 1.5 pF on out in
  place of the 1 nF hold, the slope near the zero fell from 140.6 to 127.0 uA at tt, from 128.5 to
  110.5 uA at ss and from 156.6 to 139.1 uA at ff, and the zero moved by -2.0 to -3.2 ps. The model's
  pump current is therefore 11 to 16% above the loop's, which the fitted gain scale at ss (0.83) and ff
  (0.88) agrees with in sign but not at tt (1.08).

- Those scratch runs stepped the skew once a cycle from -30 to +30 ps, so they also carried the node's
  history. Runs of the same deck at tt, -40 C, trim -5 and vctl 0.9 V (a scratch script that
  swapped the charge deck's node) took it apart. With the output on 1 nF the slope was
  127.3 uA whatever the order. On yc_lpf and 1.5 pF it was 120.7 uA stepped once a cycle, 119.4 uA with
  the skews alternating about zero, 121.9 uA with each skew run twice and the second cycle judged, and
  122.4 uA with each run six times, and 119.0 uA at a 4 ns period with each run twice. With 1.0 and
  2.0 pF in place of 1.5 pF it was 120.3 and 122.8 uA. The dummy branch sits 6.2 mV below out at rest
  and follows it only slowly: in the reset overlap the switches' charge lifts out by 7.5 mV at zero
  skew on the loop's node (0.2 mV on 1 nF) while the dummy stays, and the charge that the steered
  sources share with out then depends on the pulse. A cycle-stepped ramp adds the dummy's lag behind a
  moving vctl, which in the loop appears only while vctl moves. The model's tables (model/params.py, charge
  deck node "loop") now drive yc_lpf and 1.5 pF, hold their mean at vctl through 1 Mohm, run at the
  reference's 8 ns period and run each skew within 30 ps twice. The slope near lock is then 0.94 to 0.98
  of the DC current (model bench at tt), where it was 1.02 on 1 nF. With these tables the model bench
  gave bandwidths of 2.52 to 3.32 MHz at tt, 2.76 to 3.57 MHz at ss and 2.55 to 3.04 MHz at ff on the
  old trim table, the lowest at tt in the between group on trim -5. ``python3 -m model.hold`` on those three
  parameter sets, whose charge is measured at trims -5, -4 and 0, then placed between at -4 (2.76 to
  3.51 MHz) and kept below at -5 (2.55 to 3.57 MHz) and above at -4 (2.62 to 3.21 MHz). The trim's step
  of 12.5 uA is about 9% of the current, and the below group alone spans a factor of 1.40, so no code
  leaves more than 2% at its low end. The charge_linearity and charge_slope rows keep the output on
  1 nF, as the detector and pump deck of the third design review holds vctl. On the loop's node the
  charge at s0 - 400 ps is 0.89 of I (s - s0) at tt and -40 C, because a 400 ps pulse lifts the node by
  about 35 mV before the filter resistor relieves it.

- With those tables and trim table the loop bench (``signoff sim signoff/yardclock.toml loop --corner X``
  on commit cc73f69, extracted bank) fitted the transistor loop's gain at 1.175, 0.933 and 0.934 times
  the model's at tt, ss and ff, where the tables on 1 nF had given 1.08, 0.83 and 0.88, and
  model_agreement became 17.5, 6.7 and 9.3%. ss now runs at trim -4 and settles at 23.22 ps. Beyond
  60 ps of zero skew the loop's charge a cycle, from the filter's charge balance, is 1.039, 1.054 and
  0.952 of the table's, so the tables hold the pump's large pulses within 5%. Near lock the loop's
  own slope reads 144.3, 104.0 and 110.5 uA against the table's 128.7, 127.0 and 146.5 uA, but it is
  fitted on the few cycles within 60 ps of zero, where the 8 GHz ripple on vctl moves each cycle's
  charge. The fitted gain at tt rose as the tables fell, so the node's capacitance does not explain
  the difference there. The ripple is the measured cause of the offset at tt and ff, but its share of
  the gain is not measured. The difference stands in signoff/pending with the bandwidth that it would
  leave at ff.

- The gain difference was then taken apart on the records of the clean-clone CI run of commit 5db3579,
  with scratch decks beside them and without rerunning the loop. K from the loop deck's probes is 0.979,
  0.990 and 0.988 of the model's at the lock point, both sides divide by 32, and the filter's charge
  balance in the loop record matches the model's R and C1 within 0.7%. The charge is where they part.
  The tank's second harmonic rides on vctl at 40 to 56 mV (8 GHz, with 5 to 17 mV at 16 GHz) at a phase
  fixed to the feedback edge, and with that ripple injected on vctl in the charge deck on the loop's
  node the charge a cycle against skew becomes a staircase of plateaus 50 to 60 ps wide and steps of
  250 to 320 uA, where the table without the ripple is a line at about the DC current. Given that
  charge, swept from -320 to +80 ps, the model follows the transistor trajectories within 4.3, 3.1 and
  2.0% of the step unscaled, and fits them at 0.958, 0.982 and 1.004, against 1.175, 0.933 and 0.934 on
  the tables. The staircase also sets where the loop settles, so the offsets in vctl_ripple_offset and
  the gain difference have the one cause. The ripple is not mended and the model's tables do not carry
  it, so both stand in signoff/pending.

- The same work found the tables' first fine skews off. The warm cycles ran at zero source skew, which
  is +80 to +92 ps at the ports, and the fine sweep then started at once at -30 ps, so on the loop's
  node the slope sagged to 83 to 95 uA between -28 and -22 ps and recovered only by -14 ps (116.7 uA
  over 10 ps about -20 ps at tt and trim -5, against 131 to 133 uA from a run started at -49 ps). The
  warm cycles now run at the first skew. The loop bench's own count of the charge a cycle uses the
  model's node capacitance from its 2 MHz run with the oscillator at rest, which is 7 to 15% above what
  charge steps injected into the running loop deck show. It moves the counted slope by 1.5 to 2% and
  no row reads it, so it is left.

- The settled error was judged on the last 16 of 128 cycles while the step's slow tail was still
  decaying, because the filter's zero (about 416 kHz) sits five times below the crossover. At ss the
  mean error fell from +24.8 to +22.1 ps between the last two groups of 16 cycles, and the model's own
  trajectory ended 7 to 10 ps above its settled error. A longer run did not fit the CPU budget. The run
  now starts vctl and C1 off the lock voltage by the amount at which the 300 ps step puts no weight on
  the linear loop's slowest mode, from the filter's R and C1 and the pump's DC current (both run beside
  the probe) and the start point's gain, and the judged cycles are the first 16 after which the model's
  trajectory on the same start stays within 1 ps of its settled error. On the saved tt case the model's
  tail at cycle 96 fell from +9.8 to +0.3 ps, and with the offset worked out for 7% less or 17% more
  pump current it stayed within 0.8 ps there.

- With that start (``signoff sim signoff/yardclock.toml loop --corner X``, commit faea48e at tt and
  c5bd6af at ss, extracted bank) the runs gave:

  .. list-table::
     :header-rows: 1

     * - Corner
       - Quiet start
       - Judged cycles
       - Model tail
       - Mean error, judged
       - Mean error, last 16
       - phase_error_ps
       - agreement_pct
       - gain_scale
     * - tt
       - -11.73 mV
       - 67 to 82
       - -0.97 ps
       - -24.47 ps
       - -22.53 ps
       - 24.94
       - 9.61
       - 0.952
     * - ss
       - -7.85 mV
       - 78 to 93
       - +0.99 ps
       - +13.48 ps
       - +13.70 ps
       - 13.60
       - 5.62
       - 0.944

  Against the CI run on commit d86e146 (19.82 and 23.05 ps) the tail had hidden 5 ps of the error at
  tt and added 9 ps at ss. At ss the transistor loop is flat from the judged cycles to the end. At tt it
  still moves by 2 ps, because the transistor settles 27 ps away from the model's zero (-22.5 against
  +4.8 ps), so the offset, which assumes the model's end point, cancels the slow mode's share of a
  step about 8% too large. The settled error still misses the 12 ps aim at both corners, because of the
  static offsets of vctl_ripple_offset and pump_offset.

- At ff (commit 052bca9) the loop bench stopped before its main run, because the linear loop's two slow
  poles form a complex pair there (-6.68 ± 2.07j per us at -367 MHz/V and trim -5), which no real
  offset nulls. The bench now takes the real part of the complex null. On the saved ff case, band 10 at
  1.086 V, the model's tail then stays within 1 ps only from cycle 114, two cycles too late for 16
  judged cycles, so the ff loop is expected to fail at the judged window. It was not run again.

- The first run with the quiet start failed loop_start_period at tt (-8.44 ps against 2 ps), because
  the oscillator now starts 4.2 MHz off on purpose. The row now takes the feedback period less the
  reference period and less the period error that the offset plans at the start point's gain, which
  was -8.44 ps at tt and -5.43 ps at ss. What is left was 0.00 and +0.11 ps.

- With C2 and R3 in yc_lpf, the quiet start and the bank's new off level together, the clean-clone CI
  run on commit a29b856 gave 11.14 ps at tt (cycles 63 to 78, model tail -0.99 ps) and 11.41 ps at ss
  (cycles 56 to 71, +0.99 ps), with 14.96 and 5.49% of model agreement and fitted gains of 1.150 and
  1.055. Its ff run stopped at the judged window, because the model's tail was +1.06 ps at edge 114 of
  130, as the saved case had foretold. The run now settles for 120 cycles before the judged ones, which
  costs about 6% more of the loop's CPU time. The transistor error still rises after the judged cycles
  at both corners (to 12.23 and 14.96 ps over the last 16), because the transistor loop's charge balance
  crosses zero 13 and 17 ps away from the model's table (``settled_error_aim`` and
  ``loop_charge_offset`` in signoff/pending).

- In the same run the bandwidth fell to 2.24 MHz at tt and 2.04 MHz at ff at the lock points near vctl
  0.5 V at 125 C. Both changes lower the model's charge slope there: the table measured behind R3 reads
  9 to 10% below the running loop's own slope at tt and ss (120.2 against 133.8 uA at tt), and the slope
  at 0.45 V is 0.92 to 0.94 of that at 0.9 V. At ff the next clean-clone run (commit 517ffd1) found the
  table only 3% below the loop (129.0 against 133.0 uA), so the table does not explain the ff figure.
  The trim table was placed on the former tables and has not been placed again. The spread from 2.04 MHz
  at ff to 3.55 MHz at ss is wider than the row's 1.6 to 1, and the charge deck's node is to be settled
  before a new placement.

Oscillator, coil and bank
-------------------------

- The varactor gates were first tied straight to the tank. With the tank near 0.8 V, a
  pfet_01v8 with its wells on vctl passes its capacitance minimum near vctl 1.1 V, so the
  tuning curve folded over inside the 0.4 to 1.4 V window and the gain changed sign at the
  low end. The gates are now coupled through 2.6 pF MIM capacitors and held at vss through
  20 kohm res_high_po, which places the inversion edge near vctl 0.95 V.

- A differential ``.ic`` on tank_p and tank_n made the operating point drive about 150 mA
  through the 2.7 ohm coil. The first cycles then rang far above the supply and some codes
  stopped with "timestep too small". The benches now set only the tap voltage with ``.ic``
  and start the tank with a single 40 ps current kick.

- Repeated ``tran`` runs after ``alter`` in one ngspice session started from a wrong
  operating point (tank_p at -0.95 V) and reported frequencies for a different state. The
  sweep now changes its source values with ``alterparam`` followed by ``reset``.

- ``.options temp=`` placed after a header that holds ``.temp`` had no effect, so the drift
  runs stayed at the header's temperature. A second ``.temp`` line after the header
  overrides it, and the bench uses that.

- The varactor gate network settles over about 60 ns, far longer than a 4 ns run. Runs
  ended with gate offsets of up to 40 mV, worth about 10 MHz. Each run is now placed at
  vctl less its measured mean gate voltage, which is exact for the varactor, and the
  requested points are interpolated from those placements.

- The first pair (nfet_01v8_lvt 20/0.15) gave only 0.2 V single-ended swing because its
  output conductance loaded the tank. At 40/0.3 the swing is 0.3 to 0.5 V over the codes.

- ngspice control vectors made after one ``ac`` run are not visible after the next, so the
  bank bench's derived figures failed. It now keeps each result in a ``set`` variable.

- The VCO bench aborted at the ss corner before its first point. yc_bias places its start-up
  pull-up (pfet_01v8, w 0.42 um, l 20 um) in a model bin whose Pclm is negative at ss, and
  BSIM4 stops on that parameter check. The oscillator figures at ss were taken with a
  diode-connected pbias stand-in until yc_bias moves that device to a valid size.

- At ss (1.71 V, 125 C) the oscillator did not start on codes 4 to 15. The opened loop's gain at its
  zero-phase frequency was 0.78 to 0.99, and a 60 ns run decayed from 420 mV to 0.2 mV. The VCO bench
  read the first 4 ns of that ring-down as a frequency, so its ss figures did not show it. The tail now
  carries 6 mA and the pair is w=80 l=0.3, which gives an opened-loop gain of 1.48 at ss. The VCO bench
  kicks the tank below its running swing and fails any point whose swing shrinks over the run, and
  ``vco_start`` holds the swing of code 15 at 1.4 V after 30 ns.

- The 20 kohm varactor gate resistors put a lag doublet on the crossover (T1). The frequency change
  10 ns after a 20 mV step was 0.82 of its change after 300 ns at tt. At 1 kohm the ratio is 0.98 to
  1.05 over the corners. The bank's Q fell from 74 to 125 to 29 to 51 at code 0, which the tank still
  carries at every corner.

- At -40 C the tuning curve rose by up to 62.5 MHz/V from 0.4 to 0.5 V at tt (T6), because the
  pfet_01v8 varactor with its gates at vss reaches its capacitance minimum near vctl 0.6 V and
  accumulates below it. A pfet_01v8_lvt section of 37% of the main width brought tt to -24 MHz/V but left
  ss at +50.6 MHz/V, and a 62% section had its own minimum near 0.45 V and rose again. The larger
  swing of the 6 mA core clears the fold at every corner (ss at -40 C gives -28.9 MHz/V).

- The lvt section was then taken out, so that the varactor is pfet_01v8 alone. Widening the 5 um
  fingers to w=200 brought the fold back (+37.8 MHz/V at ss and -40 C). Fingers of 0.42 um at the
  same length put the capacitance minimum about 0.12 V lower, and K is now -37 to -110 MHz/V at its
  least negative over the corners. The node on vctl fell to 1.75 pF, so C2 went back up to 0.27 pF.

- The lvt section pulled code 0 at Vp at ss down to 3.950 GHz against the 4.068 GHz that the search
  needs (T4). The units were made 15% larger and the fixed capacitor 740 fF, and after the core change
  the fixed capacitor went back to 687 fF (ss code 0 at 4.143 GHz, ff code 15 at 3.868 GHz).

- With the 6 mA core the lock-voltage drift S rose to 0.374 V, and the replica left a tracking residual
  U of 0.068 V at tt against 0.05 V. The replica now runs at 1/16 of its old current density
  (w=320 at 10 uA), which gives U of 0.016 to 0.032 V over the corners.

- The varactor now loads vctl with 1.79 pF at 1.4 V, so C2 was cut from 1.21 pF to 0.12 pF to keep the
  whole node at 1.9 pF.

- A 40 kohm and 5 pF filter on the tail gate against the bias's flicker noise was taken out again. Its
  200 ns recovery moved the frequency after a vctl step, and the T1 step ratio at ss fell from 0.984 to
  0.960.

- The gate settling row failed at ss in CI (0.9455) after the bank's off switches moved to 0.44 of vdd.
  The cause was the bench, not the bank: ngspice keeps a measure to 7 digits, so each crossing time
  near 340 ns was rounded to 0.1 ps, which is 173 kHz of the frequency over 8 periods, and the change
  at 1.2 V is only 1.8 MHz at ss. The late frequencies of three different runs came out equal to 13
  digits. The bench now measures each 8-period span as one trig-to-targ measure, which keeps 1 fs, and
  a test reads a 20 kHz difference 339 ns into a run. The ratios are now 0.988 / 0.988 at ss, 1.077 /
  1.070 at tt and 1.222 / 1.082 at ff (0.7 / 1.2 V, ``signoff sim`` of ``t1_step``, extracted bank).
  The earlier T1 figures in these notes were read with the rounded measure.

- The VCO bench took 3 minutes a temperature with every code measured at Vp. It now measures only codes
  0 and 15 at Vp and takes the search code from its grid.

Drawn bank
----------

- Simulations that held the first extraction of the bank ran about 15 times slower than on the schematic, because
  Magic writes each of the 952 varactor fingers as its own transistor (a VCO bench at tt was on course for 55
  minutes). layout/merge_fingers.py now merges parallel fingers of equal length into one device with their
  widths and finger counts summed, keeping every wiring capacitor, and every bench simulates that netlist. A VCO
  bench takes about 3.5 minutes a corner on it.

- A single varactor of w=211.68 nf=504 stopped ngspice with "could not find a valid modelname", because w/nf
  landed a rounding step under the 0.42 um edge of the model bins. The extra fingers are a separate instance a
  side, and the merge rounds merged widths up by 0.1 nm.

- The first extraction added 181 fF across the tank at code 0 and cut the varactor's span by 13% at tt, from the
  gate bars' fringe to the nwell and the wide met4 tank planes. Pairs of varactor rows now share one gate bar
  (var to vctl wiring 214 to 117 fF), the tank planes are trimmed to the capacitors, the fixed capacitor went
  from 18.53 to 16.55 um and each side gained 56 fingers. Extracted tb_bank at tt was then within 2 fF of the
  schematic before the drawing at every point.

- That bank failed the control node row: tb_lpf gave 2.488 pF at tt (1.7 to 2.1 pF), 2.45 to 2.53 pF at the
  crossings. The 1 kohm gate resistors hold var_p and var_n near AC ground at 2 MHz, so the 130 fF a side of
  gate-bar wiring to the vctl wells, 120 fF from the wells to vss and the 56 extra fingers all landed on vctl.
  The varactor now sits above the couplers instead of under them, with no met3 or met4 over its wells, its
  row pairs share gate bars and taps close both row ends (var to vctl 76.6 fF a side, wells to vss 88.1 fF). It
  is back to 476 fingers a side, the couplers grew from 36 to 39.3 um and the fixed capacitor is 16.86 um to
  return the span and band ends, and C2 fell from 11.2 to 2.2 um because the varactor now carries the node.
  The node is 1.903, 1.898 and 1.909 pF at tt, ss and ff. A first try with taps at one row end left inner
  fingers more than 15 um from a tap (LU.3).

- LVS failed while the inverter nfets of bits 0 to 2 reached vss only through the substrate. A vss met1 trunk
  with met2 stubs now ties every inverter tap and the gate resistors' ground taps.

- DRC: the inverter's ptap implant sat 0.37 um from the pfet's implant (psdm.1), so the pfet moved 0.08 um.
  Source and drain strips of 0.325 um put edges on half grid points that Magic rounded differently for li and
  licon (li.1, licon.1), so they are 0.33 um. Six contacts on a 2 um switch strip left 0.065 um of li overlap
  (li.5), so there are five. Gate-bar contacts 0.23 um from P+ diffusion broke licon.9 and psdm.5a, so the gate
  extends 0.16 um.

- On the drawn bank the loop bench hung at ff in its first oscillator run: the operating point failed through
  gmin and source stepping, and the pseudo-transient that followed ran for over 30 minutes. The same deck with the
  schematic bank converged, and so did the drawn bank's first search point with no .ic on the coil's tap and
  10 Gohm of shunt instead of 1 Tohm. Neither change alone was enough, a .nodeset on the tap failed too, and the
  resistors' model names in the extraction made no difference. The second search point (vctl 1.036 V) then hung
  the same way, and converged with gmin raised from 1e-12 to 1e-10. The loop bench's decks now start the tap at
  its operating point, with 10 Gohm of shunt and that gmin. The next run, the coarse start sweep at vctl 0.3 V,
  hung again. ngspice's last resort, an operating point by transient, runs 10 us in 100 ns steps by default,
  which on an oscillating tank takes over 30 minutes. It is bounded to 100 ns in 1 ns steps (2 and 20 ns left
  the bias unsettled, 4.170 and 4.178 GHz against 4.197 GHz), and it is only used where the ordinary operating
  point fails.

- With the drawn bank two loop rows moved. At ff the run now starts with the feedback period 7.2 ps off the
  reference (limit 2 ps), because the start runs that predict the lock voltage and the loop run itself both
  begin from ngspice's transient fallback, each from its own state, and the prediction is 12 mV off. The loop
  still settles to 1.6 ps, but the agreement with the model there went from 36.7% to 70.1%. At ss the agreement
  went from 11.0% to between 18.1% and 21.2% over three runs on the drawn bank, with a fitted gain of 1.18 to
  1.22. Both rows are listed as open.

- The ff start was traced to the operating point. Source stepping ran out of iterations at some control
  voltages and not at others, and where it did, ngspice's transient fallback ignored the .ic lines, so the
  oscillator runs that placed the lock voltage started from an oscillating tank, and the fine runs read
  527 MHz/V where the level netlist gives about 360 MHz/V. Raising itl1 to 1000 and itl2 to 500 let source
  stepping finish at every control voltage tried (0.975 to 1.015 V), and a run that still falls back now
  fails. The loop bench then holds the loop deck itself twice, 15 mV either side of the prediction, and
  starts at the voltage where the feedback period meets the reference's. At ff the hold was -2.8 ps a
  period off at the prediction, the start period fell from 7.2 to 0.1 ps, and the agreement from 70.1 to
  48.4%, with a fitted gain of 1.48 and 17.1% between the trajectories. The transistor loop overshoots
  29 ps where the model overshoots 52 ps, so it is better damped than the model at ff, and the agreement
  row stays open. With the same start, tt went from 5.5 to 11.4% (fitted gain 1.11) and ss gave 18.5%
  (1.19), so the earlier tt start error had hidden part of the same difference. The probes' gain at the
  lock point agrees with the model's within 2% at every corner, so the gain at the lock point is not the
  cause. The likely cause is the detector and pump near lock: in the spur bench's search at tt (CI run on
  ca12c51, trim 0) the charge a cycle went from 8.55 fC at -30 ps of skew to -10.40 fC at +30 ps, which is
  316 uA against the pump's 201 uA. The model's pump is an ideal pulse of its DC current, so the model
  is right for the first cycles after the 300 ps step, where the trajectories agree, and too weak once
  the error is within tens of ps. Measuring that slope in the model's block runs is the next step.

- An off bank switch saw up to 2.75 V from gate to drain, beyond the 1.95 V to which the kit's 1.8 V models
  hold (design review P4). Its channel nodes sat at vdd through 10 kohm, and the 57 fF unit against about 6 fF
  of junction passed about 0.9 of the tank's swing onto them. The ``switch_stress`` bench (code 0 at five
  control voltages from 0.4 to 1.4 V, on the extraction of the bank as drawn on commit 7f711ef) gave 2.350 /
  2.480 V at tt, 2.174 / 2.258 V at ss and 2.553 / 2.748 V at ff (-40 / 125 °C). A sweep of codes 0 to 14 at
  tt and 27 °C (``make stress-sweep``) put the largest swing at code 0 for every control voltage, with 2.416 V
  at 0.9 V at worst. The drain-source voltage stayed at 1.55 V or less.

- The first fix held the channel nodes at vdd/2 from a res_high_po divider, with the inverters' pfets
  sourcing from it in their own wells. On the schematic bank it gave 1.979 V at ff and 125 °C, and on the
  extracted bank 1.867 V, met by 83 mV, while the lowest channel voltage was still 0.30 V. The nodes rise
  0.92 V above their level but fall only 0.65 V below it, because the junctions grow toward the trough. The
  level was lowered to 0.44 of vdd (25.7 um over 20 um of res_high_po, 41 uA), which gives 1.760 V at worst
  and keeps every channel node at 0.169 V or more, so the junctions stay reverse biased. The lower bias
  adds junction capacitance to each off unit, and the smallest band step at ff fell from 23.46 to 23.28 fF
  against 23.1 fF (``signoff run signoff/bank.toml``). The ``vco`` bench on commit d63051b still met every
  coverage row at every corner and both temperature ends (lowest frequency 3.767 GHz at worst, highest
  4.277 GHz at worst, overlap 3.71 steps at least, code 0 at Vp 4.195 GHz at least), and the bank's Q at
  code 0 and 0.4 V rose a little (28.09 / 40.14 / 21.81 at tt / ss / ff, from 27.93 / 39.95 / 21.69).
  The tt sweep on the same commit again put the largest stress at code 0 (1.367 V at 0.9 V) and the lowest
  channel voltage there too (0.200 V at 0.4 V).

- An off bank unit settled to its level through a pfet_01v8 that sourced from vmid (0.75 to 0.79 V) with its
  gate at 0 V, below its threshold (design review Q5). The ``bank_settling`` bench switches every bit on and
  then off with the tank running. On the bank as drawn on commit 03c5564 it read no value at tt, because the
  channel nodes were still moving 0.32 us after the bits switched off, by 34.7 mV over the last 30 ns at
  -40 °C and by 3.0 mV at 125 °C (``signoff sim signoff/yardclock.toml bank_settling --corner tt``,
  extracted bank). Each off node is now passed from vmid by an nfet_01v8_lvt whose gate is the bit's
  complement, so its gate sits about 1 V above vmid (3.9 kohm at ss and -40 °C, where a pfet_01v8_lvt of
  0.35 um with its gate at 0 V still gave 43 kohm). A pull-down nfet on the bit keeps the on level.

- With the pass devices in place and vmid still taken from the 41 uA divider, every bit took nearly the
  same time, 0.167 us at ss and -40 °C and 0.130 us at tt and -40 °C on the schematic bank, because the
  whole bank recharges through the divider's 10.8 kohm. The divider's resistors were widened from 0.35 to
  0.70 um (82 uA, 5.4 kohm), which gave 0.102 us at ss and -40 °C and 0.061 us at ff and 125 °C on the
  same netlists. On the extracted bank of commit a6955c2 the row reads the figures below, each the slowest
  channel node (bit 3 after the switch-off every time). The switch stress rows on the same commit read
  1.672 V at worst and a lowest channel voltage of 0.127 V (ff, 125 °C), against 1.672 and 0.125 V for
  the bank of commit 03c5564 from the same bench at ff and 125 °C, and tb_bank's smallest band step
  at ff moved from 23.275 to 23.225 fF against 23.1 fF.

  ======  ==============  ===============
  Corner  -40 °C (us)     125 °C (us)
  ======  ==============  ===============
  tt      0.0831          0.0917
  ss      0.1094          0.1209
  ff      0.0630          0.0684
  ======  ==============  ===============

- The model now takes the charge a cycle from block runs of the detector and pump as the loop level wires
  them (model/charge.py), at trim 0 and every code of the trim table, at -40 and 125 C and vctl 0.9 V,
  and the loop bench holds the trim from its start. `signoff sim signoff/yardclock.toml loop --corner X`
  (tt on commit 6bab077, ss on a549f21, ff on 445e0b8, each with its own block runs) gave the agreement
  in the table below. All three are within the 20% row. On the same tt trajectory the model with the
  pump's DC current needs a gain of 1.196 (9.8% apart), against 1.11 in the CI run where the trim was
  switched 4 ns before the release, so holding the trim raised the transistor loop's gain by about 8%.

  ======  =============  ========  ========================  =================
  Corner  Agreement (%)  Gain fit  Trajectories apart (%)    Phase error (ps)
  ======  =============  ========  ========================  =================
  tt      14.47          0.855     6.88                      15.96
  ss      7.29           0.927     4.83                      8.87
  ff      6.93           0.931     3.86                      1.39
  ======  =============  ========  ========================  =================

  The model is now a little too strong. The loop bench reads the pump's charge a cycle in the running
  loop from the filter's charge balance (loop_charge.csv). Near lock it rises at 220, 226 and 297 uA at
  tt, ss and ff, against 260, 253 and 383 uA for the table at the same skews, while beyond 60 ps it is
  0.97, 0.96 and 1.00 of the table. The ff figures are the bench's own. tt and ss were read afterwards
  from their saved waveforms with the same code (tt with C1's voltage rebuilt from vctl, since that run
  saved no v(vc1)), because the first reading took v(vctl) a period apart and gave nonsense. vctl carries the tank's
  second harmonic through the varactor wells, 0.81 to 0.93 V at tt, which a sample a period apart aliases,
  so the charge is now read from Hann-weighted 4 ns spans. The charge deck holds vctl on 1 nF, and so
  has no such ripple. A charge run at tt with the loop's own vctl waveform driven onto the pump's output
  lowered the charge at the loop's settled skew (14.2 ps, trim -5) from 3.04 to 1.87 fC, but at ss it
  moved the zero-charge skew only from 8.0 to 9.3 ps, so the ripple is part of the difference and not all
  of it. At ss the zero-charge skew is also 8.0 ps at the loop's 0.78 V against 3.4 ps in the table at
  0.9 V, and the model does not follow the offset's change with vctl.

Crossings
---------

- The window's hi threshold missed at every crossing (1.331 to 1.338 V at ss and -40 °C, 1.273 V at ff, 125 °C
  and 1.71 V, 1.392 V at ss with low R and C, 1.263 V at ff with high R and C). Its reference was a diode drop at
  a copy of the bias current, which moved with the resistor corner and the bias core's supply sensitivity. The
  window now takes its taps from its own pnp bandgap. A 1.2 uA start-up bleed left the bandgap stuck at 0.27 V at
  ss and -40 °C, because the divider drew the bleed, so the bleed is 7.5 uA. The first bandgap met every
  crossing but spread hi with a sigma of 68 mV under mismatch, since the amplifier's offset reached the output 11
  times. A 24:1 pnp ratio with a larger amplifier pair gives 14.4 mV (the old window had 14.9 mV), and hi sits at
  1.293 to 1.304 V over every crossing.

- The pump's mismatch was 4.18% at ff and 125 °C, because the drain of the source reference unit followed the
  supply. It is cascoded now. An 8 um cascode left the up current 12% low, and 32 um with the unit at 8.53 um gave
  5.62% at ss with low R and C for lack of headroom. 96 um with the unit at 8.42 um gives 3.84% and 3.87%, inside
  the row by less than 0.2%.

- The preset switch leaked 1.82 nA at ff, 125 °C and 1.71 V with vctl at 1.4 V, against 1 nA, because the lvt
  PMOS had only 0.31 V of off drive at the low supply. Lengthening it from 0.5 to 1 um at the same width gave
  0.185 nA but slowed the preset's settling to 2.74 us, so it is also twice as wide (w=96 l=1): 0.325 nA and
  2.22 us at ss and -40 °C.

Feedback divider
----------------

- The first CML divider used nfet_01v8 pairs with the clock gates biased at 1.0 V, and its latches never left the balanced state (0.15 V swing, 2 GHz output missing). The clock pair left the 400 uA tails at 0.15 V drain voltage, in triode, and the latch gain stayed near one. The pairs were changed to nfet_01v8_lvt, the loads raised to 1.5 kohm and the clock gate bias to 1.2 V.
- At ss, 125 C and 3.4 GHz with 0.3 V of drive, the divider started from its symmetric operating point and stayed balanced for the whole run, while a current kick made it divide. The balanced state was stable because the hold pair (3 um) was narrower than the data pair (4 um). With the hold pair widened to 6 um the divider starts and divides at every corner from 3.4 to 4.6 GHz and 0.2 to 0.6 V of drive.
- The single self-biased inverter that converts the CML output to CMOS gave only 0.31 to 1.13 V at ss, -40 C and 1.71 V, with a 38% duty at mid-supply. Its gain at 2 GHz was too low with the TSPC input as its load. Widening it to 4 um and 8 um with a 100 fF coupling capacitor gave 0.02 to 1.50 V and a 44 to 48% duty there, and a two-inverter version was rejected because its small first stage was weaker still at that corner.
- A .meas with a differential vector (v(inp,inn)) fails in ngspice with "no such vector". The input crossings are measured single-ended at the common mode, which is exact because the divider's input is AC-coupled.
- tb_div_range drives the CML divider from 3.4 to 5.14 GHz at 0.18 V a side through 150 ohm, into the TSPC stage and the static divider. With the single self-biased inverter as the CMOS converter, the TSPC stage lost edges at ss and -40 °C at 4.705 and 5.14 GHz in (``signoff sim signoff/yardclock.toml tb_div_range --corner ss --at temp=-40``, schematic). The converter reached only 0.38 to 1.09 V and 0.41 to 1.06 V there at 1.71 V, with a 37 to 42% duty, so the TSPC stage never saw its pfets fully off and its measures found no 21st rise. The CML stage itself divided correctly, and every other corner and temperature passed. The converter now has a second inverter after the self-biased one, which keeps 4 and 8 um and is coupled from sn so that out keeps its polarity. A 2 and 4 um second inverter with single fingers divided correctly but left a 38.0% duty at 5.14 GHz, with two fingers 42.9%, and 2 and 5 um with two fingers, which was kept, 50.3 to 53.8%. Both ratios are then within 2 ± 0.0004 at tt, ss and ff at -40 and 125 °C and at the five crossings, and a CML stage draws about 60 uA more (0.755 mA at tt and -40 °C, 1.158 mA at 125 °C, mean over the five chains).
- At ff and 125 °C the CML divider free-runs near 3.8 GHz out below 0.16 to 0.17 V of drive at 3.4 to 3.835 GHz, because its tails run at about 0.7 mA there and the latches are fast. The bench's 0.18 V, which covers the smallest swing at ss and 125 °C, therefore leaves only about 10% at ff and 125 °C, where the tank gives at least 0.65 V. A lower drive in the bench or a larger tail fails there first. These margins come from debug runs of the same deck outside signoff.
- A deck that signoff wrote stops at ff and -40 °C with "Pclm = -0.0755 is not positive" (nfet_01v8_lvt, bin 24) when ngspice is run on it by hand. signoff runs ngspice with ``set ngbehavior=hsa``, so put that line in a .spiceinit beside the deck before you rerun it.

Detector, pump and filter
-------------------------

- Runt pulses from the plain nine-gate detector. With the reset NAND driving the
  latch gates directly, the in-phase dn pulse peaked at 1.26 V and the pump switches
  never turned fully on. The reset path was too fast for the output drivers. Two
  inverters after the reset gate now set a pulse of about 200 ps that reaches the rail.

- Dummy branch ran to a supply rail. In a steering pump the dummy node must source or
  sink the whole current of the side that is steered to out, which the buffer (37.5 uA
  tails) cannot do. A 2 pF MIM on the dummy node now carries the pulse charge, and the
  buffer only restores the level. A DC bench that holds only up or only dn on is still
  valid for the output currents, but not for the dummy voltage.

- Up current fell by 6.6% at ss, out 1.35 V. At 1.71 V only 0.36 V is left for the
  PMOS source and its switch. The source units were widened to w=36 l=2 (moderate
  inversion) and the PMOS switch to w=16, which brought the worst mismatch to -2.8% over
  the three corners.

- Static offset of 30 to 40 ps at 0.9 V. The standard-Vt NMOS out switch sat with its
  source at 0.75 V, so body effect turned it off early on the falling edge, and each
  steering pair went through a moment with both switches off. The NMOS switches are now
  nfet_01v8_lvt, and local inverters with unequal pull strengths drive each pair so that
  it makes before it breaks. The offset at 0.9 V fell to about -7 ps.

- Offset too large at the window ends in the first cut. r7_offset gave +58 ps at 0.45 V and
  -41 ps at 1.35 V at tt, against the 15 ps budget. The dummy node sat 25 mV above out
  at 0.45 V and 21 mV below at 1.35 V, and the source node capacitance (about 19 PMOS
  units) turns that into charge on each switching event. See the later notes below.

- Filter resistance read as 1 kohm. tb_lpf first took R from the real part of the
  admittance at 10 GHz, where the bank's varactor loss dominates. R and C1 are now taken
  from the series branch at 1 MHz after removing C2.

- Ripple read 0.9% low. Removing a least-squares line over whole cycles also removes
  part of the fundamental, because a sine and a ramp are not orthogonal. The drift line is
  now fitted through the cycle means, which hold no periodic content.

- Values lost between operating points in a control block. Each op makes a new plot,
  so a vector computed after the first op is gone after the second. Values that must
  survive are kept in shell variables (set name = "$&vector").

- Lock search diverged on the faulty pump. With the sink mirror doubled, the dummy
  node collapses and every switching event costs about 400 fC, so the charge hardly
  changes with skew near zero and a secant step jumped to 12 ns. The spur bench now
  widens a bracket in steps of two up to 3.5 ns and then closes in by false position,
  and it fails with "no lock point" when the charge never changes sign.

- The offset at the window ends came from the dummy node sitting 25 to 35 mV off out, through the
  buffers' systematic offset and about 3.6 uA of up/down mismatch into 1/gm. Tails of 150 uA and wider
  loads took r7_offset at tt from +59.5 / -39.3 ps to +8.9 / -21.2 ps, still over 15 ps at tt and ss.
  Four times the pair width gave +17.2 / -26.2 ps with too much load on vctl, and loads at l=4 gained
  about 4 mV. Later tries at ss (both tails at 300 uA, the NMOS tail alone at 300 uA, 75 and 300 uA
  unequal, NMOS loads twice as wide) either made 1.35 V worse or moved the loop's own lock point by
  11 ps, and were not kept. The dummy node still sits about 15 mV off out at the window ends.

- The transistor loop settled about +35 ps late at ss once the pump was trimmed down. The reference
  reaches the detector through 50 ohm with 200 ps edges, while fb comes from the divider with fast
  edges, and the detector's input inverters (NMOS 0.65 um, PMOS 1.3 um) switched well above vdd/2 at
  ss, so the slow reference edge crossed their threshold late. Identical input gates on both inputs do
  not remove that, and r7_offset hid it by driving fb like ref. With fb driven as the divider drives it,
  the offset at ss, trim -5 and 0.72 V was +21.9 ps. Input NMOS of 1.3, 1.95 and 2.6 um brought ss to 6.4,
  3.2 and 0.2 ps but left tt and ff 7.5 to 10 ps late, and 3.9 um gives -2.8, 3.0 and 4.0 ps at ss, tt
  and ff. The loop now settles at 18.8 ps at ss and 13.9 ps at tt.

- The detector's reset pulse was cut from 203 to 175 ps at tt by a faster delay chain. Without the chain
  it was 108 ps, but the late output became a runt at 200 ps skew and the up and dn widths differed by
  15 ps. A doubled NAND stack gave 107 ps with the same runt.

- A reset started from the detector's sensed outputs gave a 123 ps pulse at tt that reached the rail on the
  late output at 0, 20, 50 and 200 ps of skew at every corner, with up and dn within 1.1 ps at ss. With the
  first pump it moved r7_offset to +29.1 / -8.0 ps at tt, and with the pump's dummy amplifier to
  3.9 and 6.7 ps at tt but -37.7 and +13.8 ps at ss, because the dummy switches' gates swing only part way
  within the shorter pulse. A 137 ps version of it (branch pfd) gave +25.0 / -14.6 ps at tt and +34.0 / -21.5 ps
  at ss with the present pump. The same bench, with the loop's 4 fF output wires, showed that the present
  reset's late output peaks at only 64 to 83% of vdd at small skews. The present reset was kept, and the
  shorter one waits for pump drivers re-centred for it.

- After C2 fell to 0.12 pF, r7_offset read -98 to -133 ps at ss because vctl was still settling. The deck
  now loads vctl with yc_bank and measures from 46 to 78 ns.

- The trim rework merged the sink's unit lines into one device, so the planted sink fault was rewritten
  as the fixed sink line repeated. With the stronger dummy buffers the doubled sink gives only -63 to
  -67.5 dBc, so the spur row no longer catches it (see ``signoff/pending``). The pump mismatch row does
  (68.2% at tt).

- Lock code outside the searched codes at ff. The spur bench first looked for the
  4 GHz code among codes 6 to 10 only, and at ff, -40 C no code there reached 4 GHz (the
  lock code is 14). It now measures all sixteen codes at 0.75 and 1.05 V.

- The offset at the window ends was not set by the dummy node's DC level alone. In a scratch copy of r7_offset at ss
  with dummy forced to follow out exactly, the offset was +12.2 / -2.9 ps at 0.45 / 1.35 V, against +21.7 / -26.5 ps
  with the buffers of commit ca12c51. A two-stage replacement (each input pair driving its own output device on
  dummy, dummy capacitor on vss) held dummy within 3 mV of out at DC but gave -26.5 / +1.7 ps at ss. It also lost its
  idle current at the window ends, where one output device is off, and peaked by 21 to 26 dB at ss, -40 C and 1.35 V.
  The cause is in each pulse: at 0.45 V the up current reaches out about 70 ps before dn, so out rises by 15 to 20 mV
  while the pulse lasts and dummy does not follow. When the switches go back, the steering nodes step by that amount.
  The buffers' +13 mV DC offset at 0.45 V had been cancelling part of this.

- A version with the dummy node held by one folded amplifier was built and then taken out. The NMOS pair's currents are folded into the PMOS pair's loads,
  and a single NMOS output device sinks from dummy against a fixed 100 uA source, so the stage keeps its idle current
  over the whole window. With 25 uA tails and a 1 pF Miller capacitor it has 23 to 130 MHz of bandwidth and under 2 dB
  of peaking over tt, ss and ff at -40 to 125 C, and it holds dummy within 2.5 mV of out at DC. With its 1 pF all on vss,
  r7_offset at ss still gave -19.9 / +0.2 ps. Returning 2 pF to out (with the two-path amplifier) gave +6.4 / -4.4 ps at
  ss, -0.4 / -9.3 ps at tt and -2.4 / -7.3 ps at ff, but then 60 to 75% of the charge of a skewed pulse reached the filter
  5 to 40 ns late, as the slow amplifier pulled back the charge that the capacitor had passed to out. The best version
  split the capacitor, 0.5 pF to out and 0.5 pF to vss, with the faster amplifier. At ff and 32 ps skew about 40% of
  the charge then arrives within about 5 ns after the pulse. `signoff sim signoff/yardclock.toml r7_offset --corner X`
  on commit de2e669 (schematic pump, extracted bank) gives -4.9 / -9.1 ps at tt, +1.0 / -3.5 ps at ss and -5.9 / -6.8
  ps at ff. tb_cp is unchanged (2.15% at tt, 3.84% at ff and 125 C), and the supply current of the pump bench fell by
  70 to 250 uA. The spur at tt is -68.0 dBc, and the transistor loop at ss settles at 11.1 ps.

- The new pump raised the model's disagreement at ss from 18.1 to 21.6% (fitted gain 1.22). The charge per ps of skew
  in r7_offset grew by 9 to 41% at tt and ss, towards what dummy held exactly at out gives, while the model still takes
  the pump's DC current as the detector gain. Putting only 0.25 pF on out lowered the late share of the charge from 0.58
  to 0.40 at ss and 0.78 V, but left the offset at -12.3 ps at tt and ff, so it was not kept. With the doubled sink of
  the planted fault the dummy node now needs more than the amplifier's 100 uA source, and the spur row fails at tt
  (-16.6 dBc, no lock point), as the mismatch row does (68.0%).

- That pump failed the closed loop at tt. In the clean-clone CI run on commit 9ff4134, with it and the preset's C1
  switch, the loop at tt settled at a static 27.2 ps (lock_typical, 25 ps), where the first pump with the same start
  had settled at 15.6 ps. r7_offset measures only the window ends, and the lock point at tt (0.858 V) sits mid-window.
  The pump went back to the buffers of commit ca12c51, and the pump offset at the window ends is open again.

- Near lock the detector and pump delivered 1.9 times their DC current per ps of skew, because the reset was taken
  from the latches' inner nodes and the later output was a runt whose height followed the skew
  (`signoff sim signoff/yardclock.toml charge --corner tt`: slope 1.93 at trim -5, ratios 1.11 to 1.93). The reset
  is now sensed on up and dn themselves, through a NAND with two stacks whose inputs come in both orders, and then
  passes two inverters of delay. Without those inverters the pulse was 150 to 200 ps wide at tt, but the later output
  stopped 40 to 60 mV short of the rail and the slope near lock was 1.10 (scratch copy of the charge deck at tt,
  27 C). Even 10 to 15 mV short of the rail left a 2% excess. A sense NAND with 1 um stacks settled the ports better
  than one with 2 um stacks, which loaded them. With the delay the outputs overlap for 254 ps in phase at tt (ss 336,
  ff 192 ps, `tb_pfd`).

- The pump's inverter drivers, with their very unequal pull strengths, left the dummy switches' gates at 1.2 to
  1.5 V within the shorter pulse. Inverters sized to swing fully (1.5 / 2 um for the PMOS pair, 3 / 0.8 um for the
  NMOS pair) made before they broke only through their edge rates, and in a scratch copy with dummy held exactly at
  out the sink's charge a pulse still grew by 26 ps of its DC current from 0.45 to 1.35 V, as the steering node dipped
  at each crossover. They gave r7_offset +1.4 / -20.4 / -61.8 ps at 0.45 / 0.9 / 1.35 V at tt. Each steering pair is
  now driven by cross-coupled NOR (PMOS pair) or NAND (NMOS pair) gates, so that a gate turns its switch off only
  after the other gate has turned its switch on. With dummy held exactly, the sink's charge a pulse then moves by
  8 ps of its DC current over the window and the source's by 3 ps. Weaker switch-on devices (1 to 1.5 um in the NOR
  and 2 to 3 um in the NAND, against 3 and 6 um) narrowed the offset's spread over the window, but raised the slope
  near lock to 1.1 to 2.4 and moved the ss offsets by 25 ps, so they were not kept.

- With both changes `signoff sim signoff/yardclock.toml charge --corner X` meets charge_linearity and charge_slope at
  tt, ss and ff, -40 and 125 C, on the schematic (ratios 0.963 to 1.027, slopes 1.013 to 1.024). With them
  `signoff sim signoff/yardclock.toml loop --corner tt` settles at 4.1 ps (lock_typical, schematic blocks and
  extracted bank), where the former detector and pump had settled at 13.9 to 15.6 ps.

- pump_offset is still open with the new detector and drivers. `signoff sim signoff/yardclock.toml r7_offset --corner X`
  gives +27.3 / +6.6 / -13.4 ps at vctl 0.45 / 0.9 / 1.35 V at tt, +5.2 / +3.8 / -26.3 ps at ss and
  +23.8 / +5.0 / -12.0 ps at ff (schematic, extracted bank). The cause is the dummy node's DC error. With both currents
  steered into it, dummy sits +14.8 / -4.3 / -14.1 mV from out at tt in a DC sweep of the pump alone. Of that,
  +8.4 / -4.0 / -11.0 mV is the two buffers' systematic offset, and the rest is the pump's own up/down mismatch
  (+2.1 / -0.2 / -1.4%) through the buffers' 0.8 to 1.6 kohm output resistance. At a window end one steering pair
  works in triode, and while both of its switches are on the error drives current between dummy and out. In a
  scratch copy with dummy forced to out by an ideal follower the same deck gave +14.7 / +12.3 / +8.2 ps at tt,
  +15.0 / +12.2 / +10.2 ps at ss and +11.3 / +9.4 / +5.3 ps at ff. These attempts on the dummy were not kept:

  - The folded two-stage amplifier of commit de2e669, with the new detector and drivers. With its capacitor all on
    vss (1 or 2 pF) dummy stays within 2 mV of out at DC at every corner, and the offsets were -0.9 / +10.9 / +5.7 ps
    at tt and -7.8 / +7.9 / +3.0 ps at ff, but +41.9 / +10.0 / +6.6 ps at ss, and the slope near lock rose to 1.04
    at tt. With half of its capacitor on out it met 15 ps at every corner (+14.6 / +12.5 / +5.3 ps at tt,
    -7.6 / +11.2 / +4.4 ps at ss, +8.5 / +9.7 / +2.9 ps at ff), but the slope near lock was 1.064, outside
    charge_slope, because the amplifier pulls part of each skewed pulse's charge back after the cycle.
  - A slow integrating trim: an NMOS-input amplifier integrated dummy less out on 1 pF and steered a PMOS current
    into dummy against a fixed 25 uA sink. It held dummy within 2 to 6 mV of out at 0.45 and 0.9 V, but lost its
    gain above about 1.1 V, where its input pair's drains fall below their gates, and left dummy 10 to 56 mV off at
    1.35 V.
  - Buffer input pairs at l=1 in place of 0.5, or loads twice as wide, moved the DC error to +12.4 / -0.9 / -9.1 mV
    at best at tt, and the pairs at l=1 add four times their gate area to vctl.

- The command benches and the deck benches did not run the same models. signoff's own runs and the kit's ngspice
  init set ``ngbehavior=hsa`` and ``ng_nomodcheck``, but model/spicerun.py set only the first, so every command bench
  ran BSIM4's model check. The signoff deck of r7_offset at ss, run by hand in both ways, read +30.3 ps at 0.45 V with
  the check and +5.2 ps without it (+5.8 ps with neither setting), and the other two voltages agreed to 0.1 ps. The
  command benches now set ``ng_nomodcheck`` as well. The charge bench at ss and ff moved by at most 0.003 in its
  ratios with the change.

- That ss case at 0.45 V is set by the solver's tolerance more than by the model check. With a fixed 2 ps step the
  r7_offset deck read +19.1 ps at the default reltol and +30.2 ps at 1e-5, and with a 20 ps maximum step it read
  +30.2 ps at 3e-6 and at 1e-6, while the other voltages and corners moved by under 0.1 ps. The deck now runs at
  3e-6 with a 20 ps maximum step, and pump_offset at ss reads +30.2 ps at 0.45 V. The charge decks went the same way
  (20 ps at 3e-6, within 0.2% of 4 ps at 1e-5), and so did the spur bench's decks.

- The offset's causes were then taken apart (design review, Q3). A replica with its own source and sink units and a
  two-pair amplifier was built to set pg so that the replica's node sits at out, which took the worst mismatch in tb_cp from
  2.15 to 0.57% at tt (1.12% at ss, 0.45% at ff, 0.83 / 1.58 / 0.74% at the temperature ends). The amplifier draws its
  correction from the pg diode, and 4 pF on the replica's node keeps that loop's crossover below the pole of pg. A
  50 mV step on out settles in about 0.7 us with 4 mV of overshoot (scratch deck at tt and ff).

- The switch drivers were first rebuilt as cross-coupled NAND latches for both pairs, the PMOS pair's inverters
  after its latch and the NMOS pair's before it. With the NMOS latch's stacks at 6 um r7_offset at tt gave
  -22.6 / -22.5 / -29.7 ps, with the source's out switch on 17.9 / 12.7 / 6.7 ps shorter than the sink's (gates at
  half the supply). Stacks at 9 um gave -20.8 / -19.5 / -28.1 ps and -8.1 / -4.4 / +1.1 ps. Stacks at 12 um
  with the latch's pull-ups at 3 um, or with the PMOS pair's inverters at 12 / 6 um, gave -35.5 and -38.0 ps at
  1.35 V. With the stacks at 12 um `signoff sim signoff/yardclock.toml r7_offset --corner X` on commit ee5de1c gave
  the figures below (schematic, extracted bank).

  ======  ==================================  =====================================
  Corner  pump_offset at 0.45 / 0.9 / 1.35 V  switch_on_skew at 0.45 / 0.9 / 1.35 V
  ======  ==================================  =====================================
  tt      -13.8 / -11.9 / -20.9 ps            +2.5 / +5.1 / +10.2 ps
  ss      -9.6 / -9.9 / -26.6 ps              +8.9 / +12.3 / +17.9 ps
  ff      -15.9 / -6.1 / -19.5 ps             +0.3 / +0.3 / +5.7 ps
  ======  ==================================  =====================================

  The on-time difference at half the supply followed the charge only loosely, about 0.55 ps of offset for each ps
  of on-time. At 1.35 V and tt, dummy forced to out by an ideal source moved the offset from -22.0 to -9.7 ps, so
  the dummy buffers' systematic offset still carries about 12 ps there. These drivers also failed the charge rows
  (`signoff sim signoff/yardclock.toml charge --corner tt --at temp=-40` on commit ee5de1c: slope near lock 1.149
  and 1.150, ratios up to 1.179), so they were taken out.

- The former NOR and NAND drivers with the replica (commit 369d522) give the figures below from the same command.
  The charge rows are met at tt, ss and ff at both temperature ends (slope 1.018 to 1.025, ratios 0.967 to 1.024).

  ======  ==================================  =====================================
  Corner  pump_offset at 0.45 / 0.9 / 1.35 V  switch_on_skew at 0.45 / 0.9 / 1.35 V
  ======  ==================================  =====================================
  tt      +4.6 / +7.2 / -6.6 ps               +15.7 / +23.6 / +35.3 ps
  ss      +5.2 / +3.1 / -18.4 ps              +8.3 / +19.5 / +34.2 ps
  ff      +4.0 / +61.5 / -4.4 ps              +17.8 / +16.6 / +31.5 ps
  ======  ==================================  =====================================

  pump_offset is met at tt and at 0.45 V everywhere. At ss and 1.35 V it misses by 3.4 ps. At ff and 0.9 V the
  charge a cycle falls by only 0.067 fC per ps between the two skews, against 0.15 to 0.21 fC per ps at the other
  points, so the zero crossing lands at +61.5 ps. The same deck with the last two cycles only gave the same figure,
  so vctl had settled. A 100 kohm and 1 pF filter on the amplifier's out input moved it only to +47.5 ps, so the
  amplifier's direct path from out is not the main cause (scratch copies at ff). switch_on_skew is not met with
  these drivers.
  The replica is not in the design, because the ff point at 0.9 V is not understood and no loop run has been made
  with it. yc_cp keeps its former drivers and no replica, so pump_offset and switch_on_skew read that pump.

- The trim is set once at lock, and the hold then moves vctl by up to 0.37 V, while the model's charge
  table held 0.9 V only and followed other control voltages with the pump's DC current. r7 gives a slope
  of 143 to 146 uA at 0.45 V against 168 to 207 uA at 0.9 V. The charge bench now also reads the slope
  near lock at 0.45 and 1.35 V, from runs of the fine skews about each one's own zero-charge skew, and
  ``charge_slope_window`` judges them against 0.9 V. At tt and -40 °C (``signoff sim
  signoff/yardclock.toml charge --corner tt --at temp=-40``, commit 88ceb6b) the ratio was 0.9601 and
  1.0068 at trim -5 and 0.9642 and 1.0043 at trim -4, with the zero-charge skew at +53.0 and +50.9 ps at
  0.45 V and -17.4 and -16.6 ps at 1.35 V. The four window runs took 125 s of the bench's 215 s of CPU.

Bias and preset
---------------

- The first start-up device of yc_bias connected pbias to nbias, and at ss, 1.71 V and -40 °C the DC
  operating point held the core at 0.3 uA with the start-up device fully on. The device turned the two diodes into one
  pfet and nfet stack, which needs more than 1.71 V to conduct when cold. The start-up device now pulls
  pbias to vss instead, and the bench starts at every corner and at ss with -40 °C.
- The preset switch first used pfet_01v8_lvt at l=0.15, and ngspice stopped with "could not find a
  valid modelname". The kit bins pfet_01v8_lvt from l=0.35 only, so the device was lengthened.
- At l=0.35 the lvt pfet of the preset switch leaked 0.74 nA at 125 °C with vctl at 1.4 V, close to
  the 1 nA limit. At l=0.5 (and w=48 to keep the on-resistance near 340 ohm) the leakage fell to
  0.07 nA.
- The preset cannot settle vctl to 1 mV within 0.5 us, because C1 of the loop filter charges through
  the filter's own 8.5 kohm (383 ns). The follower was given a 50 uA sink and a low-resistance switch,
  and vctl now settles in 0.84 to 1.96 us over corners. The remaining time is set by the filter.
- A second switch now carries Vp onto C1 itself, through a new C1 port of yc_lpf, so neither end
  of the filter resistor waits on the other. A first C1 switch of about 1 kohm (a third of the vctl
  switch) made the follower overshoot by 90 mV on a 0.64 V step at tt and 125 °C, and vctl and C1
  took 730 ns to settle to 1 mV. At about 2 kohm the overshoot fell to 50 mV and 125 °C settled in
  450 ns, but ss at -40 °C took 1.08 us. There Vp is 1.0 V, the nfet is nearly off, and the small lvt
  pfet carried C1 alone.
- The kept C1 switch is a w=2 nfet beside a w=48, l=1 lvt pfet, so that the pfet carries C1 when
  Vp is high. C1 no longer charges through the vctl switch, which was cut to a third (w=4 nfet,
  w=32 lvt pfet), so the two together leak less than the first cut's switch. tb_preset now loads vctl
  with the oscillator's 1.8 pF and measures both nodes from 0 V. They settle to 1 mV in 255 to
  619 ns over tt, ss and ff at -40, 27 and 125 °C, where the first cut took 2.0 to 3.5 us by the
  same measure at -40 and 125 °C. The model's preset_settle_us is 0.304, 0.400 and 0.168 us at
  tt, ss and ff, against 2.53, 3.14 and 1.91 us before. These come from ``signoff sim
  signoff/yardclock.toml tb_preset`` and ``model`` at each corner on commit 6fcd96d, on the
  schematic and, in the model, with the drawn bank's extraction.
- With the switches off at 125 °C, the two switches leak 0.026 to 0.038 nA at 1.8 V and 0.275 nA at
  ff and 1.71 V with vctl and C1 at 1.4 V (0.11 nA from the vctl switch and 0.165 nA from the C1
  switch), against 0.325 nA for the first cut's single switch. In lock the pump returns that charge
  at the cost of 0.01 ps of static phase offset. The release leaves +0.2 to +2.2 mV
  on vctl once vctl and C1 have shared the charge, and the first cut left -0.1 to +2.0 mV.
  preset_hold reads 0.001 mV at tt and ss, and the whole vctl node falls from 1.917 to 1.894 pF at tt.
- With the switches on, C1 loads the follower, and its loop gain crosses at 3.3 to 7 MHz with 48 to
  70° of phase margin (the first cut had 43 to 52° at tt, 125 °C and ff, -40 °C). A step therefore
  overshoots by about a third before it settles. Twice the sink and driver current raised the
  margin to 57 to 60° and cut the settling at 125 °C by a third. This cost 50 uA and was not kept,
  because the settling already meets its row. With the first C1 switch, a Miller capacitor of four
  times the area slowed the recovery from slewing to 1.55 us. A capacitor of half the area, a doubled
  tail or a nulling resistor raised the margin with the switches on by less than 10°, and the smaller
  capacitor lost margin with the switches off.
- A replica stack of an nfet_01v8_lvt diode and a pfet_01v8 diode in series needs 1.5 V at tt and
  1.75 V at ff and -40 °C, which the supply cannot carry with a current source above it. The
  bank also biases the varactor gates at vss through resistors, so the tank common mode does not set
  the lock voltage. The replica is the pfet diode alone, with the offset subtracted by a resistor in
  the follower's feedback.

- The start-up pull-up of yc_bias (pfet_01v8 w=0.42 l=20) stopped every run at ss and -40 C with
  "Pclm is not positive", a model bin edge of the PDK. At l=15 it runs at every corner, and its
  pull-up current is still well under 1 uA.

Output buffer and window comparator
-----------------------------------

- Device comments written with ``*`` after the instance broke the netlist read.
  ngspice treats only ``$`` and ``;`` as inline comment markers, so the words of the comment were taken as more nodes and a subcircuit name (``load``).
  Inline comments now start with ``$``.

- The output buffer tail sat in triode.
  With the pair gates at 0.4 vdd the tail had 60 mV across it and the buffer drew 1.85 mA instead of 3 mA at tt, and at 0.62 vdd it still fell to 2.3 mA at ss.
  The gate divider now sits at 0.71 vdd, which leaves 0.26 V on the tail at ss and 0.37 V at tt.

- The first window comparator tripped 40 mV early on the hi side and had no headroom on the lo side.
  pfet_01v8 at about 1 uA/um needs a source-gate voltage of 1.26 to 1.35 V, which pushed the hi input pair into triode and put the lo PMOS pair's tail above vdd.
  Every PMOS of the comparators is now pfet_01v8_lvt (0.42 to 0.83 V at the same density), and the DC trip points land within 0.5 mV of the string taps.

- Deck-level ``.meas`` refused a measured value as ``td`` or ``val`` (``Undefined parameter``), and ``v(outp,outn)`` is not a vector inside ``WHEN``.
  The judged duty measure now uses ``when v(outp)=v(outn)`` with fixed ``td`` and wraps the high time by one period in a ternary ``param`` when the first fall comes before the first rise.
  tb_outbuf needs measured levels for the 20 to 80 % rise, so it measures in a ``.control`` block with ``$&`` substitution.

- The window trip points read about 3 mV late with a 45 mV/us ramp, because the 5 uA comparators take about 80 ns to decide.
  The bench ramp was slowed to 18 mV/us, and the transient trip points then agree with DC sweeps within 2 mV.

- The window comparator's new regulated reference string rang with a plain capacitor on its gate node,
  and hi lost its hysteresis. A 1 pF Miller capacitor with 19 kohm fixed tt, ss and ff, and it still rang
  at ff and 125 C, so the resistor is now 38 kohm.

- The window's local reference came out 27 mV low through a narrow w=1 mirror. A w=5 l=5 device fixed it.

Loop model and noise budget
---------------------------

- The project's runs shared the cores in three levels, with the model's parameter runs last. The model
  bench then waited for cores for 25 minutes at each corner while it held one of signoff's bench places,
  and the block benches queued behind it ended 4 minutes after the loop runs (clean-clone CI on commit
  5db3579). With the model bench raised to the block benches' level and the loop bench's own parameter
  runs left last, those runs starved instead, and the ss loop waited for them after its 690 s main run
  (clean-clone run on commit ca0079b). Both now run at the block benches' level, below the loop and the
  benches that signoff starts ahead of it, and every run below the loop's level runs at niceness 5. The
  next clean-clone run, on commit f98b8d3, took 1852 s against 2336 s.

- The model followed the charge slope away from 0.9 V with the pump's DC current, which changes little
  over the window. With the slope measured near lock at 0.45 and 1.35 V on the loop's node and
  interpolated (``signoff sim signoff/yardclock.toml model --corner tt``, commit 88ceb6b), it is 0.89 to
  0.92 of the 0.9 V slope at 0.45 V and 0.94 to 0.96 at 1.35 V, lower than the held node's 0.96 and
  1.00 to 1.01 in the charge bench. The lowest bandwidth at tt fell to 2.463 MHz against 2.5 MHz, at the
  3.9 GHz lock points of code 10 near 0.56 V at 125 °C and trim -5. Three of the lock points fell below
  the row, the rest reached up to 3.300 MHz, and the phase margin ran from 63.41 to 67.07°. The trim
  table was placed on the 0.9 V tables and is not placed again yet, so the bandwidth row stands in
  signoff/pending.

- A feedback edge that landed exactly on a reference edge was skipped by a rounding tolerance in the
  model's cycle, which sent vctl from 0.82 to 0.18 V in an ff hold without counting a slip. The logic
  bench found it. The next edge is now the next whole cycle of the oscillator's phase, with no
  tolerance added.

- The model's DC sweep of the window comparator took 100 s, fell back on gmin stepping at every point and
  lost the hysteresis. A 2 s transient ramp replaced it.

- The fit of the varactor gate network failed on the 1 kohm gates, because the tank lifts the gate's
  phase above about 100 MHz. The fit now stops at three times the network's corner.

- Single oscillator runs with unsettled gates gave a supply sensitivity of 15 to 22 MHz/V instead of 5 to
  8 MHz/V. Each run is now corrected by K times its gate offset.

- The noise budget's first kicks were placed at the nominal 250 ps period, while the oscillator ran 0.9%
  slow, so they covered a third of the cycle and the fit of F diverged. The kicks are now placed from a
  free-running pre-run and sweep 1.25 cycles with alternating signs, and a fit across a gap wider than
  pi/7 uses fewer harmonics.

- Gate-resistor noise read from the opened copy of the oscillator, whose common mode has no feedback,
  gave 2.2 ps. It is now the resistor's own share at the closed copy's varactor gate.

- The free-running oscillator reads about -98 dBc/Hz at 1 MHz at tt on the first cut, against the
  -118 dBc/Hz of the jitter budget. The flicker noise of yc_bias on pbias, through the tail's gm, gives
  nearly all of the current noise into the coil's tap. The loop suppresses it below its bandwidth, so the
  jitter row holds with margin.

- The bandwidth row misses at every corner. Trim 0 on the first-cut varactor gave 3.74 to 5.68 MHz at tt.
  A trim per gain outcome gave 2.28 to 4.05 MHz on the first cut, because one trim cannot cover K's 2:1
  spread at the lock points. On the new bank and core, 1.96 to 4.35 MHz, with K falling 1.4:1 from -40 to
  125 C at a fixed place relative to Vp. A pump reference that rises with temperature (Icp R 1.34 times
  over the ramp) gave 2.22 to 4.01 MHz, where what remains is K between process corners (ff 227 to 380
  MHz/V, ss 320 to 523 MHz/V at the lock points).

- The model first measured the filter's R only at the corner's own temperature and used it over the
  whole ramp, while the pump current followed temperature. With the V/R reference Icp falls as R
  rises, so the model counted R's 9% rise from -40 to 125 C as a change of Icp R: ss's cold points
  read about 9% high and ff's hot points 9% low. R is now measured at both ends. A pump reference
  with more of its share from the beta multiplier (Icp R -7% at ss and +10% at ff against tt) gave
  2.22 to 4.00 MHz before that correction and was not kept. With the correction, the first pump
  reference and the table -5, -4 and -4 chosen by the hold runs of the three corners, the model
  gives 2.54 to 3.72 MHz over every lock point.

- With the slope of the measured charge at its zero as Icp, the bandwidth row fails at every corner again.
  Near lock the present detector and pump deliver 1.71 to 2.59 times their DC current per ps of skew (trims
  -5, -4 and 0 at both ends), so the model benches on commit 445e0b8 give 5.45 to 8.16 MHz at tt, 6.08 to
  7.45 MHz at ss and 6.28 to 9.09 MHz at ff, where the DC current gave 2.75 to 3.63 MHz at tt. At ff 10 of
  the 44 lock points fall below 55 deg of margin (53.47 deg the lowest). The trim cannot take it back.
  `make placement` on commit a0f810e (72 minutes, two charge runs at once) measured the charge at all 16
  codes at each corner (1.63 to 2.13 times the DC current at tt, 1.64 to 1.95 at ss and 2.03 to 2.71 at
  ff) and chose -8 for below and between, and 0 for above, which no hold run reaches. At -8 the lock points still run at 4.28 to 6.72 MHz (below) and 3.81 to
  6.21 MHz (between). The table in rtl/yc_pkg.sv stays at -5, -4 and -4 until the detector's late output
  is a full-rail pulse, and the rows stay open.

- With the sensed-reset detector and the cross-coupled pump drivers, `make placement` on commit 8cdeaaa (the
  three corners side by side, two charge runs each, 34 minutes) measured a slope of 1.007 to 1.030 times the DC
  current at every trim code and corner. The chooser, which aimed at 3.0 MHz, picked -6, -5 and -4, and put the
  lowest lock point at 2.50 MHz, on the row's limit. It now aims at 3.16 MHz, the geometric centre of 2.5 to
  4 MHz, and picks -5 below, -5 between and -4 above (2.75 to 3.80, 2.64 to 3.43 and 2.75 to 3.48 MHz over
  112, 48 and 4 lock points), which rtl/yc_pkg.sv now holds.

- `make cases` stopped after tt once the bandwidth row failed, because `signoff sim` exits non-zero on a
  missed row. It now runs every corner and lets the copy fail where a bench left no parameters.

Start-up logic
--------------

- With a target beyond the bank the stand-in loop still showed lock, because its resistor kick moved the
  phase while vctl sat at a rail. The stand-in no longer kicks at a rail, and the logic never raises lock
  while cal_fail is set.

- cal_fail was set only at the moment lock fell. It is now also set whenever lost_lock is set while hi or
  lo is asserted, so a loop that slips slowly at a window edge is flagged.

- Register writes right after reset were lost inside the reset synchronisers. The bench waits four
  cycles after reset.

- The fifth-window cases were read before the fifth window ended. They now wait for the release and use
  exact counts (130 and 131 at code 15, 125 to 127 at code 0).

- In the OpenROAD flow, a clkbuf_4 after each divider register left the divided clocks without a tree,
  because clock tree synthesis skips a net that a clock buffer already drives (CTS-0105). The buffer
  after each divider is now a buf_4, and the trees of ref/2 and fb/2 are built below it.

- The register port's delays were first given against ref_half. OpenSTA then counted ref/2's source
  latency (1.7 ns at the slow corner) into every input's arrival, so the bound on the comparator inputs
  read 1.7 ns tighter than the wire. The ports are now timed against a virtual clock, host, which is ref/2
  as seen at the ref_clk pin.

Run helpers
-----------

- A ``wrdata`` in a ``.control`` block without ``run`` wrote nothing and logged
  "Error: no such vector". In batch mode the control block is executed before the
  deck's own analysis, so the block must start the analysis with ``run`` itself.

- With ``run`` in the control block, ``ngspice -b`` ran the transient a second time
  after the block ended, which doubled the run time and printed every measure twice.
  Ending the control block with ``quit`` stops the second run.

- A ``let`` on the result of a ``.meas`` line failed with "RHS invalid" because
  dot-line measures are not vectors in the control block. The measure was moved into
  the control block (``meas tran ...``) and scaled there with ``let`` before ``print``.

- ``ngspice -b`` exited with status 0 after a failed measure and kept going. The run
  helper therefore scans the log for error, failed-measure, time-step and singular
  matrix lines and raises on the first one.

- A clean-clone CI run took 2738 s, and a run of ``make test`` after the detector and bank changes took
  55 minutes. The command benches each started all their ngspice runs at once, so the model benches alone
  held 24 runs on 8 cores, and the three closed-loop runs on transistors, which signoff starts only after the
  oscillator, model, spur and buffer benches, ran at a third of a core for much of their 15 minutes. Every
  run of the run helper now waits for one of the machine's cores through lock files shared by every bench
  process, with the loop bench's runs first and the model's parameter runs last. The model's charge tables
  step the skew every 4 ns, and the swapped trim legs are caught by the pump's trim step row from one DC
  sweep a corner, where the bandwidth row ran the model bench at every corner again. The next clean-clone
  run took 2573 s. Its spec group ends with the three loop runs, which start 6.5 to 7 minutes in, spend 5 to
  7 minutes in the band search and probes and then about 15 minutes in the main run, and its faults take
  8.4 minutes, because the doubled-sink fault reruns the spur bench at three corners two at a time.

- A clean-clone CI run with ``signoff run -j 16``, so that the three closed-loop benches started in
  signoff's first wave, ended after 3105 s with no figures from the loop and model benches. Started at
  once beside every other bench, the loop benches spent 8 to 10 minutes in the band search and probes,
  their main runs got about 60% of a core while the deck benches' runs, which do not wait in the slot
  pool, held 7 more cores, and all three ran past their 45-minute limit, as did the model benches at
  their lower priority. signoff runs with its default core count again.

- The next clean-clone CI run, on commit 36d21e1 with the default core count, gave the loop at tt and ss
  the figures of their runs alone (19.8 and 24.8 ps, 11.5 and 17.4%), but each main run took 2334 s
  against 1167 and 1300 s alone, because every core was busy while it ran, and the ff bench, whose band
  search and probes took 9 minutes, ran past its 45-minute limit. The loop bench's limit is now 75
  minutes. No clean-clone run has been made with it yet.

- With the runs waiting for cores, the model bench at tt and ss ran past its 15-minute limit in that run of
  ``make test`` and gave no figures. Its limit is now 45 minutes, as the loop bench's is.

- At ff every oscillator run and probe of the loop bench failed through dynamic and true gmin stepping
  before source stepping converged, which took about 8 s of a 13 s oscillator run and half of each
  probe. With gmin stepping skipped (the deck's gminsteps option and optran's gmin flag) the ff runs took
  half the time and gave the same figures, but in the next clean-clone run the tt probe, whose operating
  point gmin stepping had found, failed through source stepping and fell back on the transient operating
  point, so the loop bench failed there. The loop decks step gmin again.

- A clean-clone CI run on a second machine of this kind, on commit 70a8c7b, took 4425 s and ended
  SIGNOFF FAIL, because the model bench ran past its 45 minutes at every corner. The sign-off spent
  13 526 s of CPU on this machine in a clean-clone run of the same commit (1845 s of wall time), so a
  machine two or three times slower had no room. Every command bench now prints the CPU time of its
  ngspice runs, and CI prints that of each ``signoff run``, so that a change is judged by CPU time.

- The loop bench's own model runs measured the pump's charge at every trim and both temperature ends,
  about 350 s of CPU a corner. They now measure the band and trim that the loop runs, at the ends that
  the model uses at the corner: 125 °C at ss and -40 °C at ff, where the model reads the corner's own
  end, and both ends at tt, where it interpolates to 27 °C. The agreement figures of a clean-clone run
  came out the same (tt 17.45%, ss 6.93%, ff 9.25%) in 120 s at ss and ff and 240 s at tt. Measured
  at 27 °C itself, the tt model's K is -355 MHz/V against the -368 MHz/V interpolated between the
  ends, and its agreement is 20.5% at a fitted gain of 1.205, so the interpolation hides 3.5% of K at tt.
  The bench keeps the model's own interpolation, since the agreement row judges the model that the
  other rows use.

- The loop bench ran two probes 15 mV either side of its prediction and a third at the line's crossing,
  83 to 148 s of CPU a corner. One probe at the prediction now places the start, with the fine runs'
  gain, and its comparators set the trim. Where the main run's own comparators read another trim at the
  release, it stops there and runs once more with that trim. At ss the probe took 49 s and the loop's
  figures stayed within their scatter (23.06 ps and 7.25% against 24.75 ps and 6.93%).

- A 7.5 ps maximum step in the loop deck took 21% less CPU in the main run at ss (692 against 871 s),
  but the trapezoidal rule's frequency warp grew from about 5 to 11 MHz, so the lock voltage moved by
  14 mV and the probe's comparators read below instead of between, which set trim -5 instead of -4. The
  deck keeps its 5 ps step.

- The main run cannot be shortened. At ss the error rose to +44 ps 40 cycles after the 300 ps step and
  then fell by about 0.3 ps a cycle, from +43 to +21 ps over the last 80 cycles, toward about +16 ps.
  That tail is the slow mode of the filter's zero, with a time constant of about 48 cycles, so fewer
  cycles would judge more of the tail and not the settled error.

- The model's charge tables on the loop's node took about 98 s each, six a corner. Run at reltol 1e-5
  with a 100 ps maximum step instead of 3e-6 and 20 ps, they took half the time, and the slope moved by
  +0.01% at tt, -40 °C and trim -5, -0.22% at ff, -40 °C and trim 0, -0.25% at ss, 125 °C and trim -4
  and +0.95% at ss, -40 °C and trim -4, with the zero 0.04 ps or less away. The last of these raised
  saved_parameters at ss from 0.44 to 0.76, because the saved case already stood 1.3% from the fresh
  slope there. The change is kept for its 500 s of CPU, since the 3% tolerance of the saved slope and
  the 20% of model_agreement are far wider, but it is the largest move of any figure in this work.
  Running each fine skew for one cycle instead of two saved
  another quarter, but took 1.2% off the slope at ss, 125 °C and trim -4, so the node's swing from the
  cycle before still matters and the repeats stay. A 400 ps step moved the slope on the loop's node by
  0.9 to 1.6% with the grid in other orders, and the table's order stays as it was, the fine grid first,
  because run after the wide skews below zero the fine grid read the slope 3.9% higher.

- The charge bench's 16 decks measured 69 skews each, most of them neighbours of the row's points read
  for interpolation. A three-cycle run now estimates the zero-charge skew within 0.2 ps, and the decks
  place the fine grid and the row's points about it, 19 skews, at a 400 ps maximum step on the held node.
  The bench took 465 s of CPU instead of 1336 s, with every ratio within 0.0045 of before.

- The oscillator's tuning sweeps ran at a 1.25 ps step. At 5 ps with the trapezoidal warp,
  (2 pi f h)^2 / 12, taken out in the bench, the frequencies read 0.2 to 0.5 MHz higher, most of which
  the 1.25 ps runs had read too low, and the vco bench took 460 s instead of 1116 s. A larger kick, a
  shorter settling and a start that follows the gate offset were faster still, but moved the gain
  reading near 0.4 V by 60 MHz/V at tt and -40 °C and put it above zero at ss and -40 °C, so they were
  not kept. signoff/pending lists the gain sign of settled runs as open.

- The gate settling and switch stress runs started the tail node at a fixed 0.8 V, 50 to 160 mV off its
  running level, and the switches' channel nodes then recovered for about 80 ns. They now start from
  the level that a short probe run finds. The gate settling ratio at tt fell from 1.070 to 1.003 and at
  ff from 1.082 to 1.015, because most of the old figure was the drift from the fixed start (260 kHz
  from 15 to 300 ns at tt and 1.2 V against 55 kHz now), and the switch stress read at 10 ns moved by
  up to 89 mV at ff. The three benches took 287 s instead of about 700 s.

- The flow took 320 s of CPU with one thread against 295 s with three, because pin access alone takes
  107 s in global routing and 81 s again in detailed routing. The flow keeps three threads.

- In the block decks, a looser window comparator ramp halved tb_window's time but moved hyst_hi at ff
  and 1.89 V from 17.91 to 14.93 mV, and a 20 or 40 ns step moved hyst_lo by 0.4 to 1 mV, against
  1.4 mV of margin at ff and 125 °C. The r7_offset deck moved by 0.04 to 0.96 ps under every looser
  step or tolerance tried. Both decks are unchanged.

- ngspice's device bypass took 20% off a 30 ns piece of the loop deck at ss, where each time point needs
  3.9 Newton iterations at reltol 5e-5, and the whole loop bench at ss took 818 s of CPU instead of
  1151 s. But the settled error rose from 23.06 to 31.65 ps, over the 25 ps of lock_corners, and the
  zero of the loop's charge a cycle moved from +11.1 to +22.5 ps, so bypass adds to the varactor's
  charge error that the tight reltol holds down. A larger abstol or vntol saved 2 to 7% more on top of
  bypass. Bypass in r7_offset moved the offset by 0.16 ps, and in tb_window the high hysteresis by
  0.5 mV, and reltol 1e-5 in r7_offset saved 4%, so none of these is kept.

- After these changes a clean-clone CI run on commit 4743e5a took 7669 s of CPU (7617 s in ``signoff run
  signoff/yardclock.toml``) and 1327 s of wall time on eight cores, against 13 526 s and 1829 s on commit
  70a8c7b. The loop bench's three main runs take 2459 s of it and the model bench's 18 charge tables
  about 1040 s, and neither can be cut further without moving a figure, so the sign-off spends 57% of
  its earlier CPU time and not half. The run on commit d86e146, with the same benches, took 7997 s of
  CPU and 1280 s of wall time, and 2061 s on four cores with every row valued. signoff/pending lists
  the aim as open.

- The slope near lock at 0.45 and 1.35 V costs CPU that the aim above does not have. In the model bench
  at tt (commit 88ceb6b) the eight slope runs, each a three-cycle run that places it and 16 cycles of
  eight skews run twice, took 174 s beside 348 s for the six tables. In the charge bench at tt and
  -40 °C the four window runs took 125 s beside 90 s for the rest. A coarser grid, a single repeat or
  one temperature end for the ratio would cost less, but none of them has been run against these
  figures.
