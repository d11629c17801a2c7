// hv_fill_1 model, no logic
`timescale 1ns/1ps
`celldefine
module hv_fill_1 ();
endmodule
`endcelldefine
