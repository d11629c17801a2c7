// isi_acc_x1 functional model
`timescale 1ns/1ps
`celldefine
module isi_acc_x1 (A, Y);
  input A;
  output Y;
  assign Y = ~A;
endmodule
`endcelldefine
