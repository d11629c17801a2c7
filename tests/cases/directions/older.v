// Older header: names in the port list, directions in the body
module older (A, Y, Z);
  input A;
  output Y;
  inout Z;
  assign Y = ~A;
endmodule
