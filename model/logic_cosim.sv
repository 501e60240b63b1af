`timescale 1ns/1fs
module logic_cosim (
  input  logic [1:0]  ins,
  output logic [15:0] outs
);
  logic dck, ck;
  logic rst_n = 1;
  logic [6:0] therm;
  logic [2:0] bin;
  logic [4:0] p;
  logic [5:0] code;
  logic signed [17:0] err;
  logic divraw;
  logic [20:0] word;
  logic cancel;
  integer log;
  real reset_ns;

  assign {dck, ck} = ins;

  initial begin
    word = 21'(19 * 65536 + 20480);
    cancel = 1;
    void'($value$plusargs("word=%d", word));
    void'($value$plusargs("cancel=%d", cancel));
    reset_ns = 1.0;
    void'($value$plusargs("reset_ns=%f", reset_ns));
    log = $fopen("logic.txt", "w");
    #0.1 rst_n = 0;
    #(reset_ns - 0.1) rst_n = 1;
    begin $fwrite(log, "%.6f %0d %0d %0d\n", $realtime, p, code, err); $fflush(log); end
  end

  dsm modulator (.clk(dck), .rst_n, .word, .cancel, .therm, .bin, .p, .code, .err);

  // behavioural divider, used where the bench fits it in place of the transistors
  divider_model divider (.ck, .p, .out(divraw));

  always @(posedge dck) #0.01 begin $fwrite(log, "%.6f %0d %0d %0d\n", $realtime, p, code, err); $fflush(log); end

  assign outs = {therm, bin, p, divraw};
endmodule
