// ifsb_x1 functional model
// specify block written by idle_swing.char.verilog from lib/idle_swing_typ_1p20V_3p30V_25C.lib, input transition 0.3 ns, load 0.035 pF
`timescale 1ns/1ps
`celldefine
module ifsb_x1 (A, X);
  input A;
  output X;
  assign X = A;
  specify
    (A => X) = (0.897, 0.902);
  endspecify
endmodule
`endcelldefine
