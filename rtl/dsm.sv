`timescale 1ns / 1ps

module dsm (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [20:0] word,
  input  logic        cancel,
  output logic [6:0]  therm,
  output logic [2:0]  bin,
  output logic [4:0]  p,
  output logic [5:0]  code,
  output logic signed [17:0] err
);

  logic [4:0]  n_int;
  logic [15:0] frac;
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

  assign n_int  = word[20:16];
  assign frac   = word[15:0];
  assign dither = lfsr[22];

  // modulator, error feedback with ntf (1 - z^-1)^2
  assign sum = $signed({3'b000, frac})
             + $signed({18'b0, dither})
             + $signed({2'b00, remainder, 1'b0})
             - $signed({3'b000, remainder_last});
  assign y = sum[18:16];

  // divider lateness of the division in progress
  assign error = $signed({2'b00, remainder_last}) - $signed({2'b00, remainder});

  // requantizer to 32 + 32e, units of 2^-11 code
  assign target      = 19'sd65536 + error;
  assign level_exact = target + code_residue;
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
      p              <= 5'd19;
      err            <= '0;
      code           <= 6'd32;
      therm          <= 7'b0001111;
      bin            <= 3'd0;
    end else begin
      lfsr           <= {lfsr[21:0], lfsr[22] ^ lfsr[17]};
      remainder      <= sum[15:0];
      remainder_last <= remainder;
      code_residue   <= cancel ? residue_next[12:0] : 13'sd0;
      p              <= n_int + {{2{y[2]}}, y};
      err            <= error;
      code           <= code_next;
      therm          <= therm_next;
      bin            <= code_next[2:0];
    end
  end

endmodule
