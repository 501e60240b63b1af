`timescale 1ns / 1ps

module lms (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               run,
  input  logic               start,
  input  logic signed [17:0] err,
  input  logic               sign,
  output logic [5:0]         gain_trim,
  output logic [5:0]         offset_trim,
  output logic               done,
  output logic               rail,
  output logic               started,
  output logic [8:0]         updates
);

  localparam logic signed [17:0] E_THRESHOLD  = 18'sd16384;
  localparam logic signed [5:0]  GAIN_LIMIT   = 6'sd20;
  localparam logic signed [5:0]  OFFSET_LIMIT = 6'sd31;
  localparam logic [4:0]         STEP_SPACING = 5'd31;
  localparam logic signed [5:0]  VOTE_MARGIN  = 6'sd3;
  localparam logic signed [5:0]  TRAVEL_LIMIT = 6'sd3;

  logic signed [17:0] e_held;
  logic signed [5:0]  gain;
  logic signed [5:0]  offset;
  logic signed [5:0]  gain_next;
  logic signed [12:0] gain_sum;
  logic signed [12:0] offset_sum;
  logic signed [12:0] gain_total;
  logic signed [12:0] offset_total;
  logic signed [12:0] gain_mean;
  logic signed [12:0] offset_mean;
  logic [4:0]         step_timer;
  logic               counted;
  logic signed [5:0]  gain_final;
  logic signed [5:0]  vote;
  logic signed [5:0]  vote_next;
  logic               e_large;
  logic               raise;
  logic               last_negative;
  logic               balanced;
  logic signed [5:0]  gain_half;
  logic               travelled;
  logic signed [5:0]  applied;
  logic signed [5:0]  settled;
  logic [4:0]         ramp;
  logic [5:0]         share;
  logic [5:0]         share_next;

  // the decision at this edge belongs to the comparison whose e was taken
  // at the previous edge, so e is held for exactly one cycle
  assign e_large = e_held >= E_THRESHOLD || e_held <= -E_THRESHOLD;
  assign raise   = sign == !e_held[17];

  // updates alternate in the sign of e, so that charge terms even in e cancel
  // in pairs; a long run of one sign (an integer N) leaves calibration pending
  assign balanced = updates == '0 || e_held[17] != last_negative;

  // one gain step at most every 32 comparisons, where the updates since the last window
  // voted one way by three or more: a step moves the locked phase by 0.01 T, and near the
  // match a vote won by one keeps the trim wandering, each step reading up to 100 ppm in a
  // 16-cycle window at the low end of the range; a step back taken at once would bias the
  // trim toward where it started
  assign vote_next = raise ? (vote == 6'sd31 ? vote : vote + 6'sd1)
                           : (vote == -6'sd31 ? vote : vote - 6'sd1);

  always_comb begin
    gain_next = gain;
    if (step_timer == '0 && vote_next >= VOTE_MARGIN && gain < GAIN_LIMIT)
      gain_next = gain + 6'sd1;
    else if (step_timer == '0 && vote_next <= -VOTE_MARGIN && gain > -GAIN_LIMIT)
      gain_next = gain - 6'sd1;
  end

  // trims frozen at their mean over the last 128 updates, counted again while the trim still
  // travels, so that a trim that needs many steps, or a rail, is reached before the mean
  assign travelled = gain_next - gain_half >= TRAVEL_LIMIT || gain_half - gain_next >= TRAVEL_LIMIT;
  assign gain_total   = gain_sum + 13'(gain_next);
  assign offset_total = offset_sum + 13'(offset);
  assign gain_mean    = (gain_total + 13'sd64) >>> 7;
  assign offset_mean  = (offset_total + 13'sd64) >>> 7;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      e_held        <= '0;
      gain          <= '0;
      offset        <= '0;
      gain_sum      <= '0;
      offset_sum    <= '0;
      last_negative <= 1'b0;
      vote          <= '0;
      step_timer    <= '0;
      counted       <= 1'b0;
      gain_final    <= '0;
      gain_half     <= '0;
      done          <= 1'b0;
      rail          <= 1'b0;
      started       <= 1'b0;
      updates       <= '0;
    end else begin
      e_held <= err;

      if (start != started) begin
        started    <= start;
        done       <= 1'b0;
        rail       <= 1'b0;
        updates    <= '0;
        gain_sum   <= '0;
        offset_sum <= '0;
        vote       <= '0;
        step_timer <= '0;
        counted    <= 1'b0;
      end else if (run && !done) begin
        if (step_timer != '0)
          step_timer <= step_timer - 5'd1;

        // offset trim from the decision alone
        if (!counted && sign && offset > -OFFSET_LIMIT)
          offset <= offset - 6'sd1;
        else if (!counted && !sign && offset < OFFSET_LIMIT)
          offset <= offset + 6'sd1;

        // after the 256 updates the gain trim walks to its mean at the same step rate
        if (counted) begin
          if (gain == gain_final) begin
            if (settled == gain)
              done <= 1'b1;
          end else if (step_timer == '0) begin
            gain       <= gain_final > gain ? gain + 6'sd1 : gain - 6'sd1;
            step_timer <= STEP_SPACING;
          end
        end

        // gain trim from sign(dv) sign(e)
        if (!counted && e_large && balanced) begin
          gain          <= gain_next;
          last_negative <= e_held[17];
          updates       <= updates + 9'd1;
          if (updates[7]) begin
            gain_sum   <= gain_total;
            offset_sum <= offset_total;
          end
          if (updates == 9'd127)
            gain_half <= gain_next;
          if (updates == 9'd255 && travelled) begin
            updates    <= 9'd129;
            gain_sum   <= 13'(gain_next);
            offset_sum <= 13'(offset);
            gain_half  <= gain_next;
          end else if (updates == 9'd255) begin
            counted    <= 1'b1;
            gain_final <= 6'(gain_mean);
            offset     <= 6'(offset_mean);
            rail       <= gain_mean == 13'(GAIN_LIMIT) || gain_mean == -13'(GAIN_LIMIT);
          end
          if (step_timer == '0 && vote_next != 0) begin
            vote       <= '0;
            step_timer <= STEP_SPACING;
          end else
            vote <= vote_next;
        end
      end
    end
  end

  // each step reaches the DAC over 32 comparisons, the new trim in a share of them that rises by
  // 1/32 a comparison, so that the locked phase moves its 0.01 T over the whole step spacing and
  // not within the loop's settling
  assign share_next = share + 6'(ramp) + 6'd1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      applied <= '0;
      settled <= '0;
      ramp    <= '0;
      share   <= '0;
    end else if (gain == settled) begin
      applied <= gain;
      ramp    <= '0;
      share   <= '0;
    end else begin
      applied <= share_next[5] ? gain : settled;
      share   <= {1'b0, share_next[4:0]};
      ramp    <= ramp + 5'd1;
      if (ramp == 5'd31)
        settled <= gain;
    end
  end

  assign gain_trim   = applied;
  assign offset_trim = offset;

endmodule
