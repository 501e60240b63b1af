`timescale 1ns/1fs
module loop_model (
  input  logic        vco,
  output logic [10:0] outs
);
  logic ref_clk = 0;
  logic div, dnoff, dacen, sa, sb, up, dn;
  logic [6:0] therm;
  logic [2:0] bin;
  logic [5:0] code;
  real ref_start;

  initial begin
    ref_start = 20.0;
    void'($value$plusargs("ref_start=%f", ref_start));
    #(ref_start);
    forever begin
      ref_clk = 1;
      #10 ref_clk = 0;
      #10;
    end
  end

  loop_cosim core (.ck(vco), .outs({div, dnoff, dacen, sa, sb, therm, bin}));
  pfd_model pfd (.ref_clk, .div, .dnoff, .up, .dn);

  assign code = 6'(8 * $countones(therm)) + 6'(bin);
  assign outs = {ref_clk, div, up, dn, dacen, code};
endmodule
