# Start-up logic

The start-up logic chooses the bank code, sets the pump trim and reports lock and drift. It is synthesisable SystemVerilog clocked by ref/2 (62.5 MHz at a 125 MHz reference), which a flop inside the logic makes from ref_clk. The top level is yc_logic, and every other module in this folder is one block of it.

## Ports

| Port | Direction | Width | Meaning |
|---|---|---|---|
| ref_clk | in | 1 | Buffered reference |
| fb_clk | in | 1 | Output of the static ÷8 |
| rst_n | in | 1 | Reset, asserted asynchronously and released synchronously in each clock domain |
| cmp_hi, cmp_lo | in | 1 each | Window comparator outputs, asynchronous |
| cmp_gain | in | 2 | Gain comparators as a thermometer code (bit 0 is vctl above level_low, bit 1 is vctl above level_high) |
| band | out | 4 | Bank code |
| icp_trim | out | 4 | Signed pump trim (t3..t0) |
| preset | out | 1 | Holds vctl at Vp(T) |
| pump_en | out | 1 | Enables the detector, low while preset is high |
| lock | out | 1 | Lock flag |
| drift_alarm | out | 1 | vctl near a window edge |
| reg_addr, reg_wdata, reg_we, reg_rdata | in, in, in, out | 2, 8, 1, 8 | Register port in the ref/2 domain |

## Start-up sequence

After reset the sequencer holds preset high with the pump off for 128 cycles, so that the bias starts and vctl settles at Vp(T). It then searches the bank from code 8 in four binary steps. Each step waits 16 cycles for the oscillator and counts halved feedback edges over a window of 128 cycles. A count of 128 or more means that the oscillator is fast, so the step keeps its bit and the code rises. The count crosses into ref/2 as a Gray code.

A search that ends at code 0 or 15 measures that code again in a fifth window. cal_fail is set at code 15 if that count is 131 or more, and at code 0 if it is 125 or less. Both limits allow for the one-count error of the window, so a bank end within about one count of the target is not flagged.

The sequencer then releases preset and the pump in the same cycle, waits 128 cycles for the loop to acquire, reads cmp_gain and sets icp_trim from the trim table. lock rises after 64 cycles without a slip. At a 125 MHz reference a cold start takes about 14.4 µs with four windows and 16.7 µs with five.

| Gain outcome | cmp_gain | Table entry |
|---|---|---|
| below | 00 | 0 |
| between | 01 (and the impossible 10) | 1 |
| above | 11 | 2 |

## Lock detector

The lock detector counts fb_clk at full rate on its falling edge and compares the count with the reference in every ref/2 cycle, where exactly two edges are expected. The count crosses as a Gray code. In lock the falling edge lies about 4 ns from the sampling edge, so the sampled count is settled. A single missing or extra feedback edge is a slip, and no slip is tolerated.

lock falls at the first slip and stays low until a restart, and lost_lock is set. The detector is held in reset while pump_en is low. lock never rises while cal_fail is set.

cal_fail is also set in two cases after release:
- lock has not risen 375 cycles (6 µs) after release while cmp_hi or cmp_lo is asserted;
- lost_lock is set while cmp_hi or cmp_lo is asserted.

## Drift monitor

cmp_hi and cmp_lo are synchronised and must hold a new level for 8 cycles before the monitor follows it. Once calibration is done, drift_alarm follows the filtered comparators, and a sticky alarm bit is set with it. No logic changes the band after lock.

## Registers

Every register is 8 bits wide in the ref/2 domain. A write takes effect on the clock edge where reg_we is high, and a read returns the addressed register one cycle later. Writes are ignored while the logic is in reset.

| Address | Name | Write | Read |
|---|---|---|---|
| 0 | CTRL | [0] band override enable, [1] trim override enable, [2] restart, [3] alarm clear | [0] and [1] as written, restart and alarm clear read 0 |
| 1 | BAND | [3:0] band override, [7:4] trim override | [3:0] band in use, [7:4] trim in use |
| 2 | TRIM | [7:6] table index, [3:0] signed entry | [7:6] last index written, [3:0] its entry |
| 3 | STATUS | none | see below |

| STATUS bit | Meaning |
|---|---|
| 0 | lock |
| 1 | lost_lock, sticky until restart |
| 2 | drift alarm, sticky until alarm clear |
| 3 | cal_done |
| 4 | cal_fail |
| 5 | drift_alarm, live |
| 7:6 | gain outcome (0 below, 1 between, 2 above) |

restart and alarm clear last one cycle. A restart presets vctl, stops the pump and clears lock, lost_lock, cal_done and cal_fail, then runs the sequence again. With band override enabled, a restart skips the search and releases the loop on the override code after the preset wait. The reset values of the trim table are TRIM_BELOW, TRIM_BETWEEN and TRIM_ABOVE in yc_pkg.

## Verification

You can run the reset test and the self-checking bench together with `python3 -m model.logic_bench`, which prints `failures` and `unknown_outputs`. The reset test (tb/yc_reset_test.sv) runs in Icarus and counts every output bit that is unknown or floating at any sample after reset, through reset with the clocks stopped and running, a release, a whole start-up and a second reset in the middle of the search.

The cocotb bench (tb/logic_cases.py) closes the logic around a loop once a reference cycle and checks each case as it runs. The search-and-lock cases at 3.9, 4.0 and 4.1 GHz use the model's saved parameters of tt, ss and ff at -40 and 125 °C (tests/cases/loop_*.json), and fall back to the stand-in tables in tb/standin.py when none are saved. The other cases use the stand-in or a fixed feedback clock.

| Case | What it checks |
|---|---|
| search_lock | Band kept by the search, lock within 20 µs, trim from the table, release of preset and pump together, hold without a slip |
| beyond_bank | Target above code 0 or below code 15, cal_fail set and lock never raised |
| fifth_window | Exact counts of 130 and 131 at code 15 and of 125, 126 and 127 at code 0 |
| bank_end_right | Code 15 fast by 1.5 counts at ff and code 0 slow by 0.7 counts at ss, both locking |
| single_slip | One dropped or extra feedback edge at each phase of ref/2 |
| offset_5mhz | A 5 MHz offset, lock at most once and low at the end |
| band_short | A band 20 MHz short with vctl at its lower limit, lock rising once, lost_lock and cal_fail set |
| no_lock | No lock with and without cmp_hi, cal_fail 375 cycles after release only with it |
| drift_edge, drift_filter | drift_alarm at each window edge, its 8-cycle filter and the sticky bit |
| gain_outcome | Every cmp_gain code and its table entry |
| band_override, trim_override, restart | The register functions |

tests/faults/search_direction.patch makes the search step the wrong way, and the bench must then report failures. tb.closed_loop.cold_start runs one cold start around the model and returns the lock time for the model bench.

## Layout flow

The logic is placed and routed by the stock OpenROAD flow (OpenROAD-flow-scripts in `FLOW_HOME`, platform sky130hd) from flow/config.mk and flow/yc_logic.sdc. You can run it with `make flow`, which calls `python3 -m scripts.flow`. The script runs every stage into build/flow, times the routed netlist with its SPEF in OpenSTA at each corner on its own with a 5% derate (early 0.95, late 1.05), and prints the slacks and the violations left by detailed routing. The flow repairs timing at both corners, with a hold margin of 0.1 ns.

| Corner | Liberty | Why |
|---|---|---|
| slow | ss_n40C_1v60 | At 1.60 V the cold library is slower than the hot one |
| fast | ff_n40C_1v95 | The cold library has the faster clock to Q, which sets hold |

The constraints run ref_clk and fb_clk at 128.1 MHz, the top of the reference range. ref/2 is a generated clock on a buffer after the divider register, because the flow's clock tree synthesis crashes on a generated clock at the register itself. flow/clock_buffers.tcl inserts that buffer, and the one after the band counter's fb/2, after synthesis. The register port and the outputs are timed against ref/2 as a host would see it at the ref_clk pin, with 30% of the ref/2 period outside the logic at each end. The comparator inputs and rst_n only have their wire into the first synchroniser stage bounded to 3 ns.

In lock the falling-edge feedback count is sampled by ref/2 half a period after it changes (design review S1). The flow times this crossing as a synchronous path with both clock trees propagated and 0.6 ns of uncertainty between fb_clk and ref/2. The band counter's Gray count, which is sampled while the two clocks are unrelated, has its skew bounded to 4 ns.

| Figure | slow | fast |
|---|---|---|
| Worst setup slack | 1.476 ns | 2.802 ns |
| Worst hold slack | 0.387 ns | 0.105 ns |
| Feedback count settled before the sampling edge, beyond the uncertainty | 3.775 ns | 3.526 ns |
| Feedback count held after the sampling edge, beyond the uncertainty | 2.070 ns | 2.853 ns |
| Violations after detailed routing | 0 | |

These figures come from `NUM_CORES=3 signoff sim signoff/yardclock.toml flow` on commit e453812. The flow took 236 s of wall time (174 s of it in routing) with three OpenROAD threads on this machine while other runs shared its 8 cores, and both OpenSTA runs took a few seconds more. The committed configuration takes three threads when NUM_CORES is not set, because the flow runs beside the analog benches in CI.
