`timescale 1ns/1fs
module retimer_model (
  input  logic ck,
  input  logic hold,
  input  logic divraw,
  output logic div,
  output logic dnoff,
  output logic dacen,
  output logic sa,
  output logic sb,
  output logic dck
);
  logic [7:0] tap = 8'b0;
  logic window = 1'b0;
  real sa_delay = 0.05, sb_delay = 0.05, div_delay = 0.05, dnoff_rise = 0.05, dnoff_fall = 0.05;
  real dacen_rise = 0.05, dacen_fall = 0.05;

  initial begin
    {div, dnoff, sa, sb, dck} = 5'b0;
    void'($value$plusargs("sa_delay=%f", sa_delay));
    void'($value$plusargs("sb_delay=%f", sb_delay));
    void'($value$plusargs("div_delay=%f", div_delay));
    void'($value$plusargs("dnoff_rise=%f", dnoff_rise));
    void'($value$plusargs("dnoff_fall=%f", dnoff_fall));
    void'($value$plusargs("dacen_rise=%f", dacen_rise));
    void'($value$plusargs("dacen_fall=%f", dacen_fall));
  end

  always @(posedge ck) tap <= {tap[6:0], divraw};

  always @(posedge tap[0]) sa <= #(sa_delay) 1'b1;
  always @(negedge tap[0]) sa <= #(sa_delay) 1'b0;
  always @(posedge tap[1]) window <= #(dacen_rise) 1'b1;
  always @(posedge tap[5]) window <= #(dacen_fall) 1'b0;
  assign dacen = window & ~hold;
  always @(posedge tap[4]) dnoff <= #(dnoff_rise) 1'b1;
  always @(posedge tap[5]) dnoff <= #(dnoff_fall) 1'b0;
  always @(posedge tap[5]) div <= #(div_delay) 1'b1;
  always @(negedge tap[6]) div <= #(div_delay) 1'b0;
  always @(posedge tap[7]) {sb, dck} <= #(sb_delay) 2'b11;
  always @(negedge tap[7]) {sb, dck} <= #(sb_delay) 2'b00;
endmodule
