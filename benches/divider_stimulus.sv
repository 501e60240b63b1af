`timescale 1ps/1ps

module divider_stimulus (
  input  wire [0:0] dck,
  output reg  [4:0] p
);

  localparam int LENGTH = 16;

  int index;

  // crosses 15/16, then the range ends, then consecutive moduli
  function automatic logic [4:0] modulus(input int i);
    case (i)
      0: modulus = 15;   1: modulus = 16;   2: modulus = 14;   3: modulus = 17;
      4: modulus = 16;   5: modulus = 15;   6: modulus = 17;   7: modulus = 14;
      8: modulus = 10;   9: modulus = 24;  10: modulus = 10;  11: modulus = 24;
      12: modulus = 18;  13: modulus = 19;  14: modulus = 20;  15: modulus = 21;
      default: modulus = 16;
    endcase
  endfunction

  initial begin
    index = 0;
    p = modulus(0);
  end

  always @(posedge dck[0]) begin
    index <= (index + 1) % LENGTH;
    p <= modulus((index + 1) % LENGTH);
  end

endmodule
