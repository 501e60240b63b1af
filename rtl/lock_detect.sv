`timescale 1ns / 1ps

module lock_detect (
  input  logic clk,
  input  logic rst_n,
  input  logic enable,
  input  logic dacen,
  output logic locked
);

  localparam int GOOD_TO_LOCK = 64;
  localparam int BAD_TO_LOSE  = 2;

  logic [1:0] sample;
  logic [6:0] good;
  logic [1:0] bad;
  logic       window_good;

  // the first flop takes the sample at the reference edge, the second one
  // lets it resolve, because out of lock dacen can change at that edge
  assign window_good = sample[1];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sample <= 2'b00;
      good   <= '0;
      bad    <= '0;
      locked <= 1'b0;
    end else begin
      sample <= {sample[0], dacen};

      if (!enable) begin
        good   <= '0;
        bad    <= '0;
        locked <= 1'b0;
      end else if (!locked) begin
        bad <= '0;
        if (!window_good)
          good <= '0;
        else if (good == 7'(GOOD_TO_LOCK - 1)) begin
          good   <= '0;
          locked <= 1'b1;
        end else
          good <= good + 7'd1;
      end else begin
        good <= '0;
        if (window_good)
          bad <= '0;
        else if (bad == 2'(BAD_TO_LOSE - 1)) begin
          bad    <= '0;
          locked <= 1'b0;
        end else
          bad <= bad + 2'd1;
      end
    end
  end

endmodule
