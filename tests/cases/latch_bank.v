// Four transparent-high latches on one enable, for the Yosys latch mapping of apcorner.latchmap
module latch_bank (input en, input [3:0] d, output reg [3:0] q);
  always_latch
    if (en)
      q = d;
endmodule
