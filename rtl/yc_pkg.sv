// Start-up logic constants
package yc_pkg;

  // Trim table reset values, one pump code per gain outcome, chosen by python3 -m model.hold from the
  // model's hold runs to keep the bandwidth near the middle of 2.5 to 4 MHz
  localparam logic signed [3:0] TRIM_BELOW = -4'sd5;
  localparam logic signed [3:0] TRIM_BETWEEN = -4'sd4;
  localparam logic signed [3:0] TRIM_ABOVE = -4'sd4;

  // Sequencer timing in ref/2 cycles
  localparam int PRESET_CYCLES = 128;
  localparam int SETTLE_CYCLES = 16;
  localparam int WINDOW_CYCLES = 128;
  localparam int ACQUIRE_CYCLES = 128;
  localparam int LOCK_CYCLES = 64;
  localparam int FAIL_CYCLES = 375;
  localparam int FILTER_CYCLES = 8;

  // Search counts over one window
  localparam int COUNT_FAST = 128;
  localparam int COUNT_TOP_FAIL = 131;
  localparam int COUNT_BOTTOM_FAIL = 125;
  localparam int COUNT_WIDTH = 9;

  // Full-rate feedback edges in one ref/2 cycle
  localparam int SLIP_WIDTH = 4;
  localparam int EDGES_PER_CYCLE = 2;

endpackage
