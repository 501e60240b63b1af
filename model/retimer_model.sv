`timescale 1ns/1fs
module retimer_model #(parameter real DELAY = 0.05) (
  input  logic ck,
  input  logic divraw,
  output logic div,
  output logic dnoff,
  output logic dacen,
  output logic sa,
  output logic sb,
  output logic dck
);
  logic [7:0] tap = 8'b0;

  always @(posedge ck) tap <= #(DELAY) {tap[6:0], divraw};

  assign sa = tap[0];
  assign dacen = tap[1] & ~tap[5];
  assign dnoff = tap[4] & ~tap[5];
  assign div = tap[5];
  assign sb = tap[7];
  assign dck = tap[7];
endmodule
