// Register file
module yc_registers
  import yc_pkg::*;
(
  input  logic              clk,
  input  logic              rst_n,
  input  logic [1:0]        reg_addr,
  input  logic [7:0]        reg_wdata,
  input  logic              reg_we,
  output logic [7:0]        reg_rdata,
  input  logic [3:0]        band,
  input  logic [3:0]        icp_trim,
  input  logic              lock,
  input  logic              lost_lock,
  input  logic              alarm,
  input  logic              cal_done,
  input  logic              cal_fail,
  input  logic              drift_alarm,
  input  logic [1:0]        outcome,
  output logic              band_override_en,
  output logic              trim_override_en,
  output logic [3:0]        band_override,
  output logic signed [3:0] trim_override,
  output logic              restart,
  output logic              alarm_clear,
  output logic signed [3:0] trim_below,
  output logic signed [3:0] trim_between,
  output logic signed [3:0] trim_above
);

  localparam logic [1:0] CTRL = 2'd0;
  localparam logic [1:0] BAND = 2'd1;
  localparam logic [1:0] TRIM = 2'd2;
  localparam logic [1:0] STATUS = 2'd3;

  logic [1:0] index;
  logic [3:0] entry;

  // Write, with restart and alarm clear lasting one cycle
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      band_override_en <= 1'b0;
      trim_override_en <= 1'b0;
      band_override <= '0;
      trim_override <= '0;
      restart <= 1'b0;
      alarm_clear <= 1'b0;
      trim_below <= TRIM_BELOW;
      trim_between <= TRIM_BETWEEN;
      trim_above <= TRIM_ABOVE;
      index <= '0;
    end else begin
      restart <= 1'b0;
      alarm_clear <= 1'b0;
      if (reg_we) begin
        case (reg_addr)
          CTRL: begin
            band_override_en <= reg_wdata[0];
            trim_override_en <= reg_wdata[1];
            restart <= reg_wdata[2];
            alarm_clear <= reg_wdata[3];
          end
          BAND: begin
            band_override <= reg_wdata[3:0];
            trim_override <= reg_wdata[7:4];
          end
          TRIM: begin
            index <= reg_wdata[7:6];
            case (reg_wdata[7:6])
              2'd0: trim_below <= reg_wdata[3:0];
              2'd1: trim_between <= reg_wdata[3:0];
              2'd2: trim_above <= reg_wdata[3:0];
              default: ;
            endcase
          end
          default: ;
        endcase
      end
    end
  end

  // Read one cycle after the address
  always_comb begin
    case (index)
      2'd0: entry = trim_below;
      2'd1: entry = trim_between;
      2'd2: entry = trim_above;
      default: entry = '0;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reg_rdata <= '0;
    end else begin
      case (reg_addr)
        CTRL: reg_rdata <= {6'd0, trim_override_en, band_override_en};
        BAND: reg_rdata <= {icp_trim, band};
        TRIM: reg_rdata <= {index, 2'd0, entry};
        default: reg_rdata <= {outcome, drift_alarm, cal_fail, cal_done, alarm, lost_lock, lock};
      endcase
    end
  end

endmodule
