// hv_inv_x1: Y = !A on V_ext (architecture section 4). Functional model.
`timescale 1ns/1ps
`celldefine
module hv_inv_x1 (A, Y);
  input A;
  output Y;
  assign Y = ~A;
endmodule
`endcelldefine
