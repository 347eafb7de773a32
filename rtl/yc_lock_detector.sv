// Cycle-slip lock detector
module yc_lock_detector
  import yc_pkg::*;
(
  input  logic fb_clk,
  input  logic fb_rst_n,
  input  logic clk,
  input  logic rst_n,
  input  logic enable,
  input  logic arm,
  input  logic cal_fail,
  output logic lock,
  output logic lost_lock
);

  logic                  fall_rst_n;
  logic [SLIP_WIDTH-1:0] fb_binary;
  logic [SLIP_WIDTH-1:0] fb_gray;
  logic [SLIP_WIDTH-1:0] fb_next;
  logic [SLIP_WIDTH-1:0] gray_sync;
  logic [SLIP_WIDTH-1:0] binary;
  logic [SLIP_WIDTH-1:0] previous;
  logic [SLIP_WIDTH-1:0] edges;
  logic [6:0]            clean;
  logic                  armed;
  logic                  slip;

  // Retime the feedback reset onto the falling edge
  always_ff @(negedge fb_clk or negedge fb_rst_n) begin
    if (!fb_rst_n) fall_rst_n <= 1'b0;
    else fall_rst_n <= 1'b1;
  end

  // Count the feedback on its falling edge, which lies about 4 ns from
  // the sampling edge in lock, so the sampled Gray count is settled.
  assign fb_next = fb_binary + 1'b1;

  always_ff @(negedge fb_clk or negedge fall_rst_n) begin
    if (!fall_rst_n) begin
      fb_binary <= '0;
      fb_gray <= '0;
    end else begin
      fb_binary <= fb_next;
      fb_gray <= fb_next ^ (fb_next >> 1);
    end
  end

  // Bring the count into ref/2
  yc_sync #(.WIDTH(SLIP_WIDTH)) sync_count (
    .clk  (clk),
    .rst_n(rst_n),
    .d    (fb_gray),
    .q    (gray_sync)
  );

  for (genvar i = 0; i < SLIP_WIDTH; i++) begin : gray_to_binary
    assign binary[i] = ^gray_sync[SLIP_WIDTH-1:i];
  end

  // Expect exactly two feedback edges in every ref/2 cycle
  assign edges = binary - previous;
  assign slip = edges != SLIP_WIDTH'(EDGES_PER_CYCLE);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) previous <= '0;
    else previous <= binary;
  end

  // Hold in reset while the pump is off, and keep lock low after a fall or a failed calibration
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      clean <= '0;
      armed <= 1'b0;
      lock <= 1'b0;
      lost_lock <= 1'b0;
    end else if (!enable) begin
      clean <= '0;
      armed <= 1'b0;
      lock <= 1'b0;
      lost_lock <= 1'b0;
    end else begin
      if (arm) begin
        armed <= 1'b1;
        clean <= '0;
      end else if (armed && !lost_lock && !cal_fail) begin
        if (slip) begin
          clean <= '0;
          if (lock) begin
            lock <= 1'b0;
            lost_lock <= 1'b1;
          end
        end else if (clean == 7'(LOCK_CYCLES - 1)) begin
          lock <= 1'b1;
        end else if (!lock) begin
          clean <= clean + 1'b1;
        end
      end
    end
  end

endmodule
