`timescale 1ns/1fs
module loop_model (
  input  logic        vco,
  output logic [11:0] outs
);
  logic ref_clk = 0;
  logic div, dnoff, dacen, sa, sb, dck, divraw, up, dn;
  logic [6:0] therm;
  logic [2:0] bin;
  logic [4:0] p;
  logic [5:0] code;
  logic [28:0] control;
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

  // configured before the first step, so that the modulator steps from the first dck
  pll_cosim #(.EARLY(1'b1)) core (
    .ins({vco, ref_clk, 1'b0, 1'b0, 1'b0, 5'd0}),
    .timing_out({div, dnoff, dacen, sa, sb, dck, divraw, therm, bin, p}),
    .control_out(control)
  );
  pfd_model pfd (.ref_clk, .div, .dnoff, .up, .dn);

  assign code = 6'(8 * $countones(therm)) + 6'(bin);
  assign outs = {control[0], ref_clk, div, up, dn, dacen, code};
endmodule
