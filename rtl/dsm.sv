`timescale 1ns / 1ps

module dsm (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        preset,
  input  logic [20:0] start_word,
  input  logic [20:0] word,
  input  logic        cancel,
  output logic        starting,
  output logic [6:0]  therm,
  output logic [2:0]  bin,
  output logic [4:0]  p,
  output logic [5:0]  code,
  output logic signed [17:0] err
);

  logic [20:0] word_now;
  logic [4:0]  n_int;
  logic [15:0] frac;
  logic        start_set;
  logic        start_up;
  logic signed [17:0] start_error;
  logic signed [18:0] start_level;
  logic [5:0]  start_code;
  logic signed [12:0] start_residue;
  logic [16:0] start_late;
  logic [15:0] start_remainder;
  logic [15:0] start_remainder_last;
  logic [15:0] remainder_now;
  logic [15:0] remainder_last_now;
  logic signed [12:0] code_residue_now;
  logic [4:0]  p_held;
  logic [5:0]  code_held;
  logic [6:0]  therm_held;
  logic [2:0]  bin_held;
  logic signed [17:0] err_held;
  logic [22:0] lfsr;
  logic        dither;
  logic [15:0] remainder;
  logic [15:0] remainder_last;
  logic signed [18:0] sum;
  logic signed [2:0]  y;
  logic signed [17:0] error;
  logic signed [12:0] code_residue;
  logic signed [18:0] target;
  logic signed [18:0] level_exact;
  logic signed [18:0] level;
  logic [5:0]  level_saturated;
  logic signed [18:0] residue_next;
  logic [5:0]  code_next;
  logic [6:0]  therm_next;

  // until the first clock the outputs and state come from the start word; the held divider
  // starts without an edge, so both first divisions take the word rounded, a half down, and
  // the second ends at most a period late; the set comes from the reference domain, safe
  // because the held divider stops this clock
  assign start_set = preset || !rst_n;

  always_ff @(posedge clk or posedge start_set)
    if (start_set) starting <= 1'b1;
    else           starting <= 1'b0;

  // first division late by start_error, its code requantized from a zero residue
  assign start_up      = start_word[15:0] > 16'd32768;
  assign start_error   = $signed({1'b0, start_up, 16'd0}) - $signed({2'b00, start_word[15:0]});
  assign start_level   = (19'sd65536 + 19'(start_error) + 19'sd1024) >>> 11;
  assign start_code    = start_level[5:0];
  assign start_residue = 13'(19'sd65536 + 19'(start_error) - $signed({2'b00, start_code, 11'b0}));

  // second division late by twice that, as remainders; -1 is kept as -65535/65536
  assign start_late           = start_up ? 17'(18'(start_error) << 1) : 17'(-(18'(start_error) << 1));
  assign start_remainder      = start_up ? 16'd0 : (start_late[16] ? 16'hffff : start_late[15:0]);
  assign start_remainder_last = start_up ? start_late[15:0] : 16'd0;

  assign word_now           = starting ? start_word : word;
  assign remainder_now      = starting ? start_remainder : remainder;
  assign remainder_last_now = starting ? start_remainder_last : remainder_last;
  assign code_residue_now   = starting ? start_residue : code_residue;

  assign p     = starting ? start_word[20:16] + 5'(start_up) : p_held;
  assign code  = starting ? (cancel ? start_code : 6'd32) : code_held;
  assign therm = starting ? 7'b1111111 >> (3'd7 - code[5:3]) : therm_held;
  assign bin   = starting ? code[2:0] : bin_held;
  assign err   = starting ? start_error : err_held;

  assign n_int  = word_now[20:16];
  assign frac   = word_now[15:0];
  assign dither = lfsr[22];

  // modulator, error feedback with ntf (1 - z^-1)^2
  assign sum = $signed({3'b000, frac})
             + $signed({18'b0, dither})
             + $signed({2'b00, remainder_now, 1'b0})
             - $signed({3'b000, remainder_last_now});
  assign y = sum[18:16];

  // divider lateness of the division in progress
  assign error = $signed({2'b00, remainder_last_now}) - $signed({2'b00, remainder_now});

  // requantizer to 32 + 32e, units of 2^-11 code
  assign target      = 19'sd65536 + error;
  assign level_exact = target + code_residue_now;
  assign level       = (level_exact + 19'sd1024) >>> 11;

  assign level_saturated = level < 0  ? 6'd0
                         : level > 63 ? 6'd63
                         : level[5:0];

  assign residue_next = level_exact - $signed({2'b00, level_saturated, 11'b0});
  assign code_next    = cancel ? level_saturated : 6'd32;

  assign therm_next = 7'b1111111 >> (3'd7 - code_next[5:3]);

  // state and outputs
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lfsr           <= 23'd1;
      remainder      <= '0;
      remainder_last <= '0;
      code_residue   <= '0;
      p_held         <= 5'd19;
      err_held       <= '0;
      code_held      <= 6'd32;
      therm_held     <= 7'b0001111;
      bin_held       <= 3'd0;
    end else begin
      lfsr           <= {lfsr[21:0], lfsr[22] ^ lfsr[17]};
      remainder      <= sum[15:0];
      remainder_last <= remainder_now;
      code_residue   <= cancel ? residue_next[12:0] : 13'sd0;
      p_held         <= n_int + {{2{y[2]}}, y};
      err_held       <= error;
      code_held      <= code_next;
      therm_held     <= therm_next;
      bin_held       <= code_next[2:0];
    end
  end

endmodule
