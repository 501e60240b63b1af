`timescale 1ns/1fs
module loop_cosim (
  input  logic        ck,
  output logic [14:0] outs
);
  logic rst_n = 1;
  logic divraw, div, dnoff, dacen, sa, sb, dck;
  logic [6:0] therm;
  logic [2:0] bin;
  logic [4:0] p;
  logic [5:0] code;
  logic signed [17:0] err;
  logic [20:0] word;
  logic cancel;
  integer log, edges;

  initial begin
    word = 21'(19 * 65536 + 20480);
    cancel = 1;
    void'($value$plusargs("word=%d", word));
    void'($value$plusargs("cancel=%d", cancel));
    log = $fopen("logic.txt", "w");
    edges = $fopen("ck_edges.txt", "w");
    #0.1 rst_n = 0;
    #0.9 rst_n = 1;
    begin $fwrite(log, "%.6f %0d %0d %0d\n", $realtime, p, code, err); $fflush(log); end
  end

  dsm modulator (.clk(dck), .rst_n, .word, .cancel, .therm, .bin, .p, .code, .err);
  divider_model divider (.ck, .p, .out(divraw));
  retimer_model retimer (.ck, .divraw, .div, .dnoff, .dacen, .sa, .sb, .dck);

  always @(posedge dck) #0.01 begin $fwrite(log, "%.6f %0d %0d %0d\n", $realtime, p, code, err); $fflush(log); end

  always @(posedge ck) $fwrite(edges, "%.6f\n", $realtime);
  always @(posedge dck) $fflush(edges);

  assign outs = {div, dnoff, dacen, sa, sb, therm, bin};
endmodule
