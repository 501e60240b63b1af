`timescale 1ns/1fs
module loop_model (
  input  logic       vco,
  output logic [10:0] outs
);
  logic ref_clk = 0;
  logic rst_n = 1;
  logic divraw, div, dnoff, dacen, sa, sb, dck, up, dn;
  logic [6:0] therm;
  logic [2:0] bin;
  logic [4:0] p;
  logic [5:0] code;
  logic signed [17:0] err;
  logic [20:0] word;
  logic cancel;
  real ref_start;

  initial begin
    word = 21'(19 * 65536 + 20480);
    cancel = 1;
    ref_start = 20.0;
    void'($value$plusargs("word=%d", word));
    void'($value$plusargs("cancel=%d", cancel));
    void'($value$plusargs("ref_start=%f", ref_start));
    #0.1 rst_n = 0;
    #0.9 rst_n = 1;
    #(ref_start - 1);
    forever begin
      ref_clk = 1;
      #10 ref_clk = 0;
      #10;
    end
  end

  dsm modulator (.clk(dck), .rst_n, .word, .cancel, .therm, .bin, .p, .code, .err);
  divider_model divider (.ck(vco), .p, .out(divraw));
  retimer_model retimer (.ck(vco), .divraw, .div, .dnoff, .dacen, .sa, .sb, .dck);
  pfd_model pfd (.ref_clk, .div, .dnoff, .up, .dn);

  assign outs = {ref_clk, div, up, dn, dacen, code};
endmodule
