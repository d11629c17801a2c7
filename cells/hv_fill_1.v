// hv_fill_1: no logic (well ties or filler); an empty module so that netlists which place it can be read.
`timescale 1ns/1ps
`celldefine
module hv_fill_1 ();
endmodule
`endcelldefine
