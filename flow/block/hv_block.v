// hv_block: every row cell in a small circuit

// Inverts a 4-bit bus, delays a strobe by four inverters and drives it out through a buffer, and drives
// a fixed block code from tie cells.
// The flow adds hv_tap and the fillers. Each new row cell joins this netlist.
module hv_block (
  input  [3:0] a,
  output [3:0] y_n,
  input        strobe,
  output       strobe_delayed,
  output [3:0] code
);

  // Invert the bus
  hv_inv_x1 bus_0 (.A(a[0]), .Y(y_n[0]));
  hv_inv_x1 bus_1 (.A(a[1]), .Y(y_n[1]));
  hv_inv_x1 bus_2 (.A(a[2]), .Y(y_n[2]));
  hv_inv_x1 bus_3 (.A(a[3]), .Y(y_n[3]));

  // Delay the strobe and drive it out
  wire [3:0] delay;
  hv_inv_x1 delay_0 (.A(strobe),   .Y(delay[0]));
  hv_inv_x1 delay_1 (.A(delay[0]), .Y(delay[1]));
  hv_inv_x1 delay_2 (.A(delay[1]), .Y(delay[2]));
  hv_inv_x1 delay_3 (.A(delay[2]), .Y(delay[3]));
  hv_buf_x4 strobe_drive (.A(delay[3]), .X(strobe_delayed));

  // Drive the block code 4'b0101
  hv_tiehi code_0 (.L_HI(code[0]));
  hv_tielo code_1 (.L_LO(code[1]));
  hv_tiehi code_2 (.L_HI(code[2]));
  hv_tielo code_3 (.L_LO(code[3]));

endmodule
