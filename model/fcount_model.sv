`timescale 1ns/1fs
module fcount_model (
  input  logic       ck,
  input  logic       en,
  output logic [4:0] gray
);
  logic half = 1'b0;
  logic [1:0] enable_sync = 2'b00;
  logic [4:0] count = 5'd0;
  real delay = 0.15;

  initial begin
    gray = 5'd0;
    void'($value$plusargs("fcount_delay=%f", delay));
  end

  // ck passes a clock gate that en opens, as in the transistor counter
  always @(posedge ck) if (en) half <= ~half;

  // en crosses into the divided clock through two flops, which keep their state while the
  // clock is gated
  always @(posedge half) begin
    enable_sync <= {enable_sync[0], en};
    if (enable_sync[1]) count <= count + 5'd1;
  end

  always @(count) gray <= #(delay) count ^ (count >> 1);
endmodule
