// Block comments that name another direction for A
module block_comment (A, Y);
  input A;
  /* output A; */
  /*
  inout A;
  */
  output Y;
  assign Y = ~A;
endmodule
