// The header and a declaration lack their semicolons
module garbled (A, Y)
  input A;
  output Y
endmodule
