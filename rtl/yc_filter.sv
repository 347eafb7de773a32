// Eight-cycle glitch filter
module yc_filter
  import yc_pkg::*;
(
  input  logic clk,
  input  logic rst_n,
  input  logic d,
  output logic q
);

  logic [2:0] run;

  // Follow the input only after it has held a new level for the whole filter length
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      run <= '0;
      q <= 1'b0;
    end else if (d == q) begin
      run <= '0;
    end else if (run == 3'(FILTER_CYCLES - 1)) begin
      run <= '0;
      q <= d;
    end else begin
      run <= run + 1'b1;
    end
  end

endmodule
