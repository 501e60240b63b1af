`timescale 1ns / 1ps

// the source holds its copy from a request toggle until the acknowledge
// returns, so every bit of the word changes at the same destination edge
module handshake #(
  parameter int WIDTH = 8,
  parameter logic [WIDTH-1:0] RESET_VALUE = '0
) (
  input  logic             src_clk,
  input  logic             src_rst_n,
  input  logic             src_follow,
  input  logic [WIDTH-1:0] src_data,
  input  logic             dst_clk,
  input  logic             dst_rst_n,
  input  logic             dst_load,
  input  logic [WIDTH-1:0] load_data,
  output logic [WIDTH-1:0] dst_data
);

  logic [WIDTH-1:0] held;
  logic             request;
  logic [1:0]       acknowledge_sync;
  logic [1:0]       request_sync;
  logic             acknowledge;

  // source side; with src_follow the destination clock is stopped, so a copy still
  // waiting for its acknowledge may follow the source and arrives as the latest
  always_ff @(posedge src_clk or negedge src_rst_n) begin
    if (!src_rst_n) begin
      held             <= RESET_VALUE;
      request          <= 1'b0;
      acknowledge_sync <= 2'b00;
    end else begin
      acknowledge_sync <= {acknowledge_sync[0], acknowledge};
      if (acknowledge_sync[1] == request && held != src_data) begin
        held    <= src_data;
        request <= ~request;
      end else if (src_follow)
        held <= src_data;
    end
  end

  // destination side
  always_ff @(posedge dst_clk or negedge dst_rst_n) begin
    if (!dst_rst_n) begin
      request_sync <= 2'b00;
      acknowledge  <= 1'b0;
      dst_data     <= RESET_VALUE;
    end else begin
      request_sync <= {request_sync[0], request};
      if (request_sync[1] != acknowledge)
        acknowledge <= request_sync[1];
      if (dst_load)
        dst_data <= load_data;
      else if (request_sync[1] != acknowledge)
        dst_data <= held;
    end
  end

endmodule
