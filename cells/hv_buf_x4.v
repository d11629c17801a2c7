// hv_buf_x4 functional model
// specify block written by idle_swing.char.verilog from lib/idle_swing_typ_1p20V_3p30V_25C.lib, input transition 0.3 ns, load 0.035 pF
`timescale 1ns/1ps
`celldefine
module hv_buf_x4 (A, X);
  input A;
  output X;
  assign X = A;
  specify
    (A => X) = (0.245, 0.288);
  endspecify
endmodule
`endcelldefine
