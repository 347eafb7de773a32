// Drift monitor
module yc_drift_monitor (
  input  logic clk,
  input  logic rst_n,
  input  logic hi,
  input  logic lo,
  input  logic armed,
  input  logic clear,
  output logic drift_alarm,
  output logic alarm
);

  logic hi_filtered;
  logic lo_filtered;

  yc_filter filter_hi (.clk(clk), .rst_n(rst_n), .d(hi), .q(hi_filtered));
  yc_filter filter_lo (.clk(clk), .rst_n(rst_n), .d(lo), .q(lo_filtered));

  // Raise the live and sticky alarms once calibration is done
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      drift_alarm <= 1'b0;
      alarm <= 1'b0;
    end else begin
      drift_alarm <= armed && (hi_filtered || lo_filtered);
      if (drift_alarm) alarm <= 1'b1;
      else if (clear) alarm <= 1'b0;
    end
  end

endmodule
