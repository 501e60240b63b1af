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

  logic [1:0] rise_sample;
  logic       fall_sample;
  logic [1:0] fall_sync;
  logic [6:0] good;
  logic [1:0] bad;
  logic       window_good;

  // in lock the rising edge falls inside dacen and the falling edge half a
  // period earlier outside it; the low sample catches a retimer that stopped
  // with dacen high, which the rising edge alone would take for lock
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) fall_sample <= 1'b1;
    else        fall_sample <= dacen;

  // second flops let samples taken on a moving dacen resolve
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rise_sample <= 2'b00;
      fall_sync   <= 2'b11;
    end else begin
      rise_sample <= {rise_sample[0], dacen};
      fall_sync   <= {fall_sync[0], fall_sample};
    end
  end

  assign window_good = rise_sample[1] && !fall_sync[1];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      good   <= '0;
      bad    <= '0;
      locked <= 1'b0;
    end else if (!enable) begin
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

endmodule
