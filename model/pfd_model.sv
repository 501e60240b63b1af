`timescale 1ns/1fs
module pfd_model #(parameter real RESET_DELAY = 0.2) (
  input  logic ref_clk,
  input  logic div,
  input  logic dnoff,
  output logic up,
  output logic dn
);
  logic up_state = 0;
  logic dn_state = 0;
  logic clear = 0;

  always @(posedge ref_clk or posedge clear) up_state <= clear ? 1'b0 : 1'b1;
  always @(posedge div or posedge clear) dn_state <= clear ? 1'b0 : 1'b1;
  always @(up_state or dn_state) clear <= #(RESET_DELAY) up_state & dn_state;

  assign up = up_state;
  assign dn = dn_state | dnoff;
endmodule
