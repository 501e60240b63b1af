`timescale 1ns/1fs
module divider_model #(parameter int WIDTH = 1) (
  input  logic       ck,
  input  logic       hold,
  input  logic [4:0] p,
  output logic       out
);
  int count = 0;
  int modulus = 19;
  real delay = 0.1;

  initial begin
    out = 0;
    void'($value$plusargs("divider_delay=%f", delay));
  end

  // held at a division boundary: after hold falls a whole division of p passes before the first edge
  always @(posedge ck) begin
    if (hold) begin
      count = 0;
      modulus = p;
      out <= #(delay) 1'b0;
    end else begin
      count = count + 1;
      if (count >= modulus) begin
        count = 0;
        modulus = p;
        out <= #(delay) 1'b1;
      end else if (count == WIDTH) begin
        out <= #(delay) 1'b0;
      end
    end
  end
endmodule
