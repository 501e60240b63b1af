`timescale 1ns / 1ps

module sequencer (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       restart,
  input  logic       rerun,
  input  logic       skip_search,
  input  logic       skip_kvco,
  input  logic       calibrate,
  input  logic       search_busy,
  input  logic       search_kvco,
  input  logic       locked,
  input  logic       cal_done,
  output logic [3:0] state,
  output logic       search_start,
  output logic       search_abort,
  output logic       hold,
  output logic       pd,
  output logic       detect_enable,
  output logic       cal_run,
  output logic       cal_start,
  output logic       lock,
  output logic       tune_release
);

  localparam logic [3:0] RESET     = 4'd0;
  localparam logic [3:0] SETTLE    = 4'd1;
  localparam logic [3:0] HOLD      = 4'd2;
  localparam logic [3:0] SEARCH    = 4'd3;
  localparam logic [3:0] KVCO      = 4'd4;
  localparam logic [3:0] CLOSE     = 4'd5;
  localparam logic [3:0] ACQUIRE   = 4'd6;
  localparam logic [3:0] CALIBRATE = 4'd7;
  localparam logic [3:0] FROZEN    = 4'd8;

  localparam logic [11:0] BIAS_CYCLES    = 12'd20;
  localparam logic [11:0] HOLD_CYCLES    = 12'd16;
  localparam logic [11:0] CLOSE_CYCLES   = 12'd16;
  localparam logic [11:0] ACQUIRE_CYCLES = 12'd2047;

  logic [3:0]  next;
  logic [11:0] timer;
  logic        entering;

  always_comb begin
    next = state;
    case (state)
      RESET:     next = SETTLE;
      SETTLE:    if (timer == BIAS_CYCLES) next = HOLD;
      HOLD:      if (timer == HOLD_CYCLES) next = skip_search && skip_kvco ? CLOSE : SEARCH;
      SEARCH:    if (timer > 12'd1 && !search_busy) next = CLOSE;
                 else if (search_kvco) next = KVCO;
      KVCO:      if (!search_busy) next = CLOSE;
      CLOSE:     if (timer == CLOSE_CYCLES) next = ACQUIRE;
      ACQUIRE:   if (locked) next = calibrate ? CALIBRATE : FROZEN;
                 else if (timer == ACQUIRE_CYCLES) next = HOLD;
      CALIBRATE: if (!locked) next = HOLD;
                 else if (cal_done || !calibrate) next = FROZEN;
      FROZEN:    if (!locked) next = HOLD;
      default:   next = HOLD;
    endcase

    // a new word beyond the trim window or a re-run starts over from hold
    if ((restart || rerun) && state != RESET && state != SETTLE)
      next = HOLD;
  end

  assign entering = next != state || ((restart || rerun) && next == HOLD);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= RESET;
      timer         <= '0;
      search_start  <= 1'b0;
      search_abort  <= 1'b0;
      hold          <= 1'b1;
      pd            <= 1'b0;
      detect_enable <= 1'b0;
      cal_run       <= 1'b0;
      cal_start     <= 1'b0;
      lock          <= 1'b0;
      tune_release  <= 1'b0;
    end else begin
      state        <= next;
      timer        <= entering ? '0 : timer + 12'd1;
      search_start <= state == HOLD && next == SEARCH;
      search_abort <= (state == SEARCH || state == KVCO) && next == HOLD;

      hold          <= next <= KVCO;
      pd            <= next >= ACQUIRE;
      detect_enable <= next >= ACQUIRE;
      cal_run       <= next == CALIBRATE;
      lock          <= next == CALIBRATE || next == FROZEN;

      // the slow tuning path integrates only once the band and pump code are counted
      tune_release  <= next >= CLOSE;

      if (state == ACQUIRE && next == CALIBRATE)
        cal_start <= ~cal_start;
    end
  end

endmodule
