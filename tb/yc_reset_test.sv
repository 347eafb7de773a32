// Reset test of the start-up logic
`timescale 1ps / 1ps

module yc_reset_test;

  localparam int OUTPUT_BITS = 4 + 4 + 1 + 1 + 1 + 1 + 8;
  localparam time REF_HALF = 4000;
  localparam time FB_HALF = 4010;

  logic        ref_clk = 1'b0;
  logic        fb_clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        cmp_hi = 1'b0;
  logic        cmp_lo = 1'b0;
  logic [1:0]  cmp_gain = 2'b01;
  logic [1:0]  reg_addr = 2'd0;
  logic [7:0]  reg_wdata = 8'd0;
  logic        reg_we = 1'b0;
  logic [3:0]  band;
  logic [3:0]  icp_trim;
  logic        preset;
  logic        pump_en;
  logic        lock;
  logic        drift_alarm;
  logic [7:0]  reg_rdata;
  logic [OUTPUT_BITS-1:0] outputs;
  logic [OUTPUT_BITS-1:0] unknown = '0;
  logic        clocks_on = 1'b0;
  int          checks = 0;
  int          count;

  yc_logic dut (.*);

  assign outputs = {band, icp_trim, preset, pump_en, lock, drift_alarm, reg_rdata};

  // Run the clocks once enabled
  always #(REF_HALF) if (clocks_on) ref_clk = ~ref_clk;
  always #(FB_HALF) if (clocks_on) fb_clk = ~fb_clk;

  // Record every output bit that is ever unknown or floating
  task automatic check(input string where);
    for (int i = 0; i < OUTPUT_BITS; i++) begin
      if ($isunknown(outputs[i]) && !unknown[i]) begin
        unknown[i] = 1'b1;
        $display("reset test: output bit %0d is %b %s", i, outputs[i], where);
      end
    end
    checks++;
  endtask

  initial begin
    $display("reset test: asserting rst_n with the clocks stopped");
    #1000 rst_n = 1'b0;
    #1000 check("in reset before any clock edge");

    // Reset with the clocks running, reading every register
    $display("reset test: starting the clocks in reset");
    clocks_on = 1'b1;
    repeat (20) begin
      @(negedge ref_clk);
      reg_addr = reg_addr + 2'd1;
      check("in reset with the clocks running");
    end

    // Release and sample through preset, search and lock
    $display("reset test: releasing rst_n");
    @(negedge ref_clk) rst_n = 1'b1;
    repeat (3000) begin
      @(negedge ref_clk);
      reg_addr = reg_addr + 2'd1;
      check("after the release of rst_n");
    end

    // Reset again in the middle of the search
    $display("reset test: asserting rst_n again while running");
    #1234 rst_n = 1'b0;
    #100 check("right after a second reset");
    #20000 rst_n = 1'b1;
    repeat (200) begin
      @(negedge ref_clk);
      reg_addr = reg_addr + 2'd1;
      check("after the second release");
    end

    count = $countones(unknown);
    $display("reset test: %0d checks of %0d output bits", checks, OUTPUT_BITS);
    $display("unknown_outputs = %0d", count);
    if (count != 0) $display("reset test: FAIL");
    else $display("reset test: PASS");
    $finish;
  end

endmodule
