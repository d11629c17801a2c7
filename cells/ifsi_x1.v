// ifsi_x1 functional model
// specify block written by idle_swing.char.verilog from lib/idle_swing_typ_1p20V_3p30V_25C.lib, input transition 0.3 ns, load 0.035 pF
`timescale 1ns/1ps
`celldefine
module ifsi_x1 (A, Y);
  input A;
  output Y;
  assign Y = ~A;
  specify
    (A => Y) = (1.291, 0.557);
  endspecify
endmodule
`endcelldefine
