// The module is named after another cell
module nokit_cell (A, Y);
  input A;
  output Y;
  assign Y = ~A;
endmodule
