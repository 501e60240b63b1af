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
  input  logic [4:0] ring_step,
  output logic [3:0] state,
  output logic       search_start,
  output logic       search_abort,
  output logic       hold,
  output logic       pd,
  output logic       ring_count,
  output logic       ring_timeout,
  output logic       follow,
  output logic       divider_held,
  output logic       preset,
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

  // 3 us at 50 MHz for the ring to start
  localparam logic [11:0] TIMEOUT_CYCLES = 12'd150;
  localparam logic [11:0] HOLD_CYCLES    = 12'd16;
  localparam logic [11:0] CLOSE_CYCLES   = 12'd16;
  localparam logic [11:0] ACQUIRE_CYCLES = 12'd2047;
  localparam logic [2:0]  STEADY_STEPS   = 3'd4;

  logic [3:0]  proposed;
  logic [3:0]  next;
  logic [11:0] timer;
  logic        entering;
  logic        closing;
  logic        wait_close;
  logic [4:0]  step_last;
  logic [4:0]  step_change;
  logic        step_steady;
  logic [2:0]  steady;

  function automatic logic held_state(input logic [3:0] s);
    return s == RESET || s == SETTLE || s == HOLD || s == SEARCH || s == KVCO;
  endfunction

  function automatic logic closed_state(input logic [3:0] s);
    return s == CLOSE || s == ACQUIRE || s == CALIBRATE || s == FROZEN;
  endfunction

  function automatic logic locked_state(input logic [3:0] s);
    return s == CALIBRATE || s == FROZEN;
  endfunction

  // ring counted: fcount steps of at least 2 a cycle, each within 2 of the one before
  assign step_change = ring_step >= step_last ? ring_step - step_last : step_last - ring_step;
  assign step_steady = ring_step >= 5'd2 && step_change <= 5'd2;

  always_comb begin
    proposed = state;
    case (state)
      RESET:     proposed = SETTLE;
      SETTLE:    if (steady == STEADY_STEPS) proposed = HOLD;
      HOLD:      if (timer >= HOLD_CYCLES) proposed = skip_search && skip_kvco ? CLOSE : SEARCH;
      SEARCH:    if (timer > 12'd1 && !search_busy) proposed = CLOSE;
                 else if (search_kvco) proposed = KVCO;
      KVCO:      if (!search_busy) proposed = CLOSE;
      CLOSE:     if (timer == CLOSE_CYCLES) proposed = ACQUIRE;
      ACQUIRE:   if (locked) proposed = calibrate ? CALIBRATE : FROZEN;
                 else if (timer == ACQUIRE_CYCLES) proposed = HOLD;
      CALIBRATE: if (!locked) proposed = HOLD;
                 else if (cal_done || !calibrate) proposed = FROZEN;
      FROZEN:    if (!locked) proposed = HOLD;
      default:   proposed = HOLD;
    endcase

    // a new word beyond the trim window or a re-run starts over from hold
    if ((restart || rerun) && state != RESET && state != SETTLE)
      proposed = HOLD;
  end

  // hold falls one cycle after the close is due, so that the modulator's preset and the
  // divider modulus are settled for a whole reference period before the divider starts
  assign wait_close = held_state(state) && proposed == CLOSE && !closing;
  assign next       = wait_close ? state : proposed;
  assign entering   = next != state || ((restart || rerun) && next == HOLD);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= RESET;
      timer         <= '0;
      closing       <= 1'b0;
      step_last     <= '0;
      steady        <= '0;
      search_start  <= 1'b0;
      search_abort  <= 1'b0;
      hold          <= 1'b1;
      pd            <= 1'b0;
      ring_count    <= 1'b0;
      ring_timeout  <= 1'b0;
      follow        <= 1'b0;
      divider_held  <= 1'b0;
      preset        <= 1'b0;
      detect_enable <= 1'b0;
      cal_run       <= 1'b0;
      cal_start     <= 1'b0;
      lock          <= 1'b0;
      tune_release  <= 1'b0;
    end else begin
      state        <= next;
      timer        <= entering ? '0 : timer + 12'd1;
      closing      <= wait_close;
      search_start <= state == HOLD && next == SEARCH;
      search_abort <= (state == SEARCH || state == KVCO) && next == HOLD;

      // bias settle
      step_last <= ring_step;
      if (state == SETTLE && step_steady && steady != STEADY_STEPS)
        steady <= steady + 3'd1;
      else if (state != SETTLE || !step_steady)
        steady <= '0;
      ring_timeout <= state == SETTLE && timer == TIMEOUT_CYCLES;

      hold          <= held_state(next);
      pd            <= closed_state(next) && next != CLOSE;
      ring_count    <= next == SETTLE;
      detect_enable <= closed_state(next) && next != CLOSE;
      cal_run       <= next == CALIBRATE;
      lock          <= locked_state(next);

      // the word reaches the modulator's preset only while the divider is held
      follow        <= hold && held_state(next) && !wait_close;
      divider_held  <= hold && (next == HOLD || next == SEARCH || next == KVCO);
      preset        <= wait_close;

      // the slow tuning path integrates only once the band and pump code are counted
      tune_release  <= closed_state(next);

      if (state == ACQUIRE && next == CALIBRATE)
        cal_start <= ~cal_start;
    end
  end

endmodule
