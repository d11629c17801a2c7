// hv_fill_4 model, no logic
`timescale 1ns/1ps
`celldefine
module hv_fill_4 ();
endmodule
`endcelldefine
