// hv_fill_2 model, no logic
`timescale 1ns/1ps
`celldefine
module hv_fill_2 ();
endmodule
`endcelldefine
