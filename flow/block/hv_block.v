// hv_block: every row cell in a small circuit

// Lifts four signals from V_int to V_ext, one through each converter, inverts a 16-bit bus, delays a
// strobe by 32 inverters and drives it out through a buffer, and drives a fixed block code, which the
// flow maps to one tie cell for each bit.
// The flow adds hv_tap and the fillers. Each new row cell joins this netlist.
module hv_block (
  input  [3:0]  low,
  output [3:0]  lifted,
  input  [15:0] a,
  output [15:0] y_n,
  input         strobe,
  output        strobe_delayed,
  output [7:0]  code
);

  // Lift the V_int inputs, each straight from its port
  ifsi_x1      lift_0 (.A(low[0]), .Y(lifted[0]));
  ifsb_x1      lift_1 (.A(low[1]), .X(lifted[1]));
  isi_basic_x1 lift_2 (.A(low[2]), .Y(lifted[2]));
  isi_acc_x1   lift_3 (.A(low[3]), .Y(lifted[3]));

  // Invert the bus
  assign y_n = ~a;

  // Delay the strobe and drive it out
  wire [32:0] delay;
  assign delay[0] = strobe;
  genvar stage;
  generate
    for (stage = 0; stage < 32; stage = stage + 1) begin : delay_chain
      hv_inv_x1 inverter (.A(delay[stage]), .Y(delay[stage + 1]));
    end
  endgenerate
  hv_buf_x4 strobe_drive (.A(delay[32]), .X(strobe_delayed));

  // Drive the block code 8'b0101_1010
  assign code = 8'b0101_1010;

endmodule
