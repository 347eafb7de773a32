// yardclock start-up logic
module yc_logic
  import yc_pkg::*;
(
  input  logic       ref_clk,
  input  logic       fb_clk,
  input  logic       rst_n,
  input  logic       cmp_hi,
  input  logic       cmp_lo,
  input  logic [1:0] cmp_gain,
  output logic [3:0] band,
  output logic [3:0] icp_trim,
  output logic       preset,
  output logic       pump_en,
  output logic       lock,
  output logic       drift_alarm,
  input  logic [1:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata
);

  logic                   ref_rst_n;
  logic                   clk;
  logic                   clk_rst_n;
  logic                   fb_rst_n;
  logic                   hi;
  logic                   lo;
  logic [1:0]             gain;
  logic [COUNT_WIDTH-1:0] fb_count;
  logic [3:0]             code;
  logic signed [3:0]      trim;
  logic                   arm;
  logic                   lost_lock;
  logic                   alarm;
  logic                   cal_done;
  logic                   cal_fail;
  logic [1:0]             outcome;
  logic                   band_override_en;
  logic                   trim_override_en;
  logic [3:0]             band_override;
  logic signed [3:0]      trim_override;
  logic                   restart;
  logic                   alarm_clear;
  logic signed [3:0]      trim_below;
  logic signed [3:0]      trim_between;
  logic signed [3:0]      trim_above;

  // Halve the reference
  yc_reset_sync reset_ref (.clk(ref_clk), .rst_n(rst_n), .rst_sync_n(ref_rst_n));

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) clk <= 1'b0;
    else clk <= ~clk;
  end

  // Release reset in each domain
  yc_reset_sync reset_clk (.clk(clk), .rst_n(rst_n), .rst_sync_n(clk_rst_n));
  yc_reset_sync reset_fb (.clk(fb_clk), .rst_n(rst_n), .rst_sync_n(fb_rst_n));

  // Synchronise the comparators
  yc_sync #(.WIDTH(4)) sync_comparators (
    .clk  (clk),
    .rst_n(clk_rst_n),
    .d    ({cmp_gain, cmp_lo, cmp_hi}),
    .q    ({gain, lo, hi})
  );

  yc_band_counter band_counter (
    .fb_clk  (fb_clk),
    .fb_rst_n(fb_rst_n),
    .clk     (clk),
    .rst_n   (clk_rst_n),
    .count   (fb_count)
  );

  yc_lock_detector lock_detector (
    .fb_clk   (fb_clk),
    .fb_rst_n (fb_rst_n),
    .clk      (clk),
    .rst_n    (clk_rst_n),
    .enable   (pump_en),
    .arm      (arm),
    .cal_fail (cal_fail),
    .lock     (lock),
    .lost_lock(lost_lock)
  );

  yc_sequencer sequencer (
    .clk             (clk),
    .rst_n           (clk_rst_n),
    .restart         (restart),
    .band_override_en(band_override_en),
    .fb_count        (fb_count),
    .hi              (hi),
    .lo              (lo),
    .gain            (gain),
    .trim_below      (trim_below),
    .trim_between    (trim_between),
    .trim_above      (trim_above),
    .lock            (lock),
    .lost_lock       (lost_lock),
    .code            (code),
    .trim            (trim),
    .preset          (preset),
    .pump_en         (pump_en),
    .arm             (arm),
    .cal_done        (cal_done),
    .cal_fail        (cal_fail),
    .outcome         (outcome)
  );

  yc_drift_monitor drift_monitor (
    .clk        (clk),
    .rst_n      (clk_rst_n),
    .hi         (hi),
    .lo         (lo),
    .armed      (cal_done),
    .clear      (alarm_clear),
    .drift_alarm(drift_alarm),
    .alarm      (alarm)
  );

  yc_registers registers (
    .clk             (clk),
    .rst_n           (clk_rst_n),
    .reg_addr        (reg_addr),
    .reg_wdata       (reg_wdata),
    .reg_we          (reg_we),
    .reg_rdata       (reg_rdata),
    .band            (band),
    .icp_trim        (icp_trim),
    .lock            (lock),
    .lost_lock       (lost_lock),
    .alarm           (alarm),
    .cal_done        (cal_done),
    .cal_fail        (cal_fail),
    .drift_alarm     (drift_alarm),
    .outcome         (outcome),
    .band_override_en(band_override_en),
    .trim_override_en(trim_override_en),
    .band_override   (band_override),
    .trim_override   (trim_override),
    .restart         (restart),
    .alarm_clear     (alarm_clear),
    .trim_below      (trim_below),
    .trim_between    (trim_between),
    .trim_above      (trim_above)
  );

  // Drive the bank and the pump trim from flops
  always_ff @(posedge clk or negedge clk_rst_n) begin
    if (!clk_rst_n) begin
      band <= 4'd8;
      icp_trim <= '0;
    end else begin
      band <= band_override_en ? band_override : code;
      icp_trim <= trim_override_en ? trim_override : trim;
    end
  end

endmodule
