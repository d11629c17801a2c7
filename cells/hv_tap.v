// hv_tap model, no logic
`timescale 1ns/1ps
`celldefine
module hv_tap ();
endmodule
`endcelldefine
