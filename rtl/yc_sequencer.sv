// Start-up sequencer
module yc_sequencer
  import yc_pkg::*;
(
  input  logic                   clk,
  input  logic                   rst_n,
  input  logic                   restart,
  input  logic                   band_override_en,
  input  logic [COUNT_WIDTH-1:0] fb_count,
  input  logic                   hi,
  input  logic                   lo,
  input  logic [1:0]             gain,
  input  logic signed [3:0]      trim_below,
  input  logic signed [3:0]      trim_between,
  input  logic signed [3:0]      trim_above,
  input  logic                   lock,
  input  logic                   lost_lock,
  output logic [3:0]             code,
  output logic signed [3:0]      trim,
  output logic                   preset,
  output logic                   pump_en,
  output logic                   arm,
  output logic                   cal_done,
  output logic                   cal_fail,
  output logic [1:0]             outcome
);

  typedef enum logic [2:0] {
    PRESET,
    SETTLE,
    WINDOW,
    ACQUIRE,
    TRIM,
    RUN
  } state_t;

  state_t                 state;
  logic [7:0]             timer;
  logic [3:0]             trial;
  logic                   fifth;
  logic [COUNT_WIDTH-1:0] start;
  logic [COUNT_WIDTH-1:0] window_count;
  logic                   fast;
  logic [3:0]             kept;
  logic [8:0]             since_release;
  logic                   lock_seen;
  logic [1:0]             gain_index;

  // Judge the window
  assign window_count = fb_count - start;
  assign fast = window_count >= COUNT_WIDTH'(COUNT_FAST);
  assign kept = fast ? code : code & ~trial;

  // Index the trim table by the number of levels below vctl
  assign gain_index = 2'(gain[0]) + 2'(gain[1]);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= PRESET;
      timer <= '0;
      code <= 4'd8;
      trial <= 4'd8;
      fifth <= 1'b0;
      start <= '0;
      trim <= '0;
      preset <= 1'b1;
      pump_en <= 1'b0;
      arm <= 1'b0;
      cal_done <= 1'b0;
      cal_fail <= 1'b0;
      outcome <= '0;
      since_release <= '0;
      lock_seen <= 1'b0;
    end else if (restart) begin
      state <= PRESET;
      timer <= '0;
      code <= 4'd8;
      trial <= 4'd8;
      fifth <= 1'b0;
      trim <= '0;
      preset <= 1'b1;
      pump_en <= 1'b0;
      arm <= 1'b0;
      cal_done <= 1'b0;
      cal_fail <= 1'b0;
      outcome <= '0;
      since_release <= '0;
      lock_seen <= 1'b0;
    end else begin
      arm <= 1'b0;
      timer <= timer + 1'b1;

      case (state)
        // Wait for the bias and the preset
        PRESET: begin
          if (timer == 8'(PRESET_CYCLES - 1)) begin
            timer <= '0;
            if (band_override_en) begin
              state <= ACQUIRE;
              preset <= 1'b0;
              pump_en <= 1'b1;
            end else begin
              state <= SETTLE;
            end
          end
        end

        // Let the oscillator settle on the trial code
        SETTLE: begin
          if (timer == 8'(SETTLE_CYCLES - 1)) begin
            timer <= '0;
            start <= fb_count;
            state <= WINDOW;
          end
        end

        // Count one window, then keep or drop the trial bit
        WINDOW: begin
          if (timer == 8'(WINDOW_CYCLES - 1)) begin
            timer <= '0;
            if (fifth) begin
              if (code == 4'd15 && window_count >= COUNT_WIDTH'(COUNT_TOP_FAIL)) cal_fail <= 1'b1;
              if (code == 4'd0 && window_count <= COUNT_WIDTH'(COUNT_BOTTOM_FAIL)) cal_fail <= 1'b1;
              state <= ACQUIRE;
              preset <= 1'b0;
              pump_en <= 1'b1;
            end else if (trial == 4'd1) begin
              code <= kept;
              if (kept == 4'd0 || kept == 4'd15) begin
                fifth <= 1'b1;
                state <= SETTLE;
              end else begin
                state <= ACQUIRE;
                preset <= 1'b0;
                pump_en <= 1'b1;
              end
            end else begin
              code <= kept | (trial >> 1);
              trial <= trial >> 1;
              state <= SETTLE;
            end
          end
        end

        // Let the loop acquire with the nominal pump current
        ACQUIRE: begin
          if (timer == 8'(ACQUIRE_CYCLES - 1)) begin
            timer <= '0;
            state <= TRIM;
          end
        end

        // Read the gain comparators and set the pump trim
        TRIM: begin
          outcome <= gain_index;
          trim <= gain_index == 2'd0 ? trim_below :
                  gain_index == 2'd1 ? trim_between : trim_above;
          cal_done <= 1'b1;
          arm <= 1'b1;
          state <= RUN;
        end

        // Watch lock
        RUN: begin
          timer <= timer;
        end

        default: state <= PRESET;
      endcase

      // Count the time since release
      if (pump_en && since_release != 9'(FAIL_CYCLES)) since_release <= since_release + 1'b1;

      // Fail when lock never rises, or has fallen, with vctl at a window edge
      if (lock) lock_seen <= 1'b1;
      if (since_release == 9'(FAIL_CYCLES) && !lock_seen && !lock && (hi || lo)) cal_fail <= 1'b1;
      if (lost_lock && (hi || lo)) cal_fail <= 1'b1;
    end
  end

endmodule
