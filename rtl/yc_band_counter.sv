// Halved-feedback counter for the band search
module yc_band_counter
  import yc_pkg::*;
(
  input  logic                   fb_clk,
  input  logic                   fb_rst_n,
  input  logic                   clk,
  input  logic                   rst_n,
  output logic [COUNT_WIDTH-1:0] count
);

  logic                   fb_half;
  logic [COUNT_WIDTH-1:0] binary;
  logic [COUNT_WIDTH-1:0] gray;
  logic [COUNT_WIDTH-1:0] gray_sync;
  logic [COUNT_WIDTH-1:0] next;
  logic [COUNT_WIDTH-1:0] decoded;

  // Halve the feedback
  always_ff @(posedge fb_clk or negedge fb_rst_n) begin
    if (!fb_rst_n) fb_half <= 1'b0;
    else fb_half <= ~fb_half;
  end

  // Count free-running in Gray code so that one bit moves per edge
  assign next = binary + 1'b1;

  always_ff @(posedge fb_half or negedge fb_rst_n) begin
    if (!fb_rst_n) begin
      binary <= '0;
      gray <= '0;
    end else begin
      binary <= next;
      gray <= next ^ (next >> 1);
    end
  end

  // Bring the count into ref/2
  yc_sync #(.WIDTH(COUNT_WIDTH)) sync_count (
    .clk  (clk),
    .rst_n(rst_n),
    .d    (gray),
    .q    (gray_sync)
  );

  for (genvar i = 0; i < COUNT_WIDTH; i++) begin : gray_to_binary
    assign decoded[i] = ^gray_sync[COUNT_WIDTH-1:i];
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) count <= '0;
    else count <= decoded;
  end

endmodule
