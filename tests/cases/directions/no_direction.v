// Y is in the port list with no direction
module no_direction (A, Y);
  input A;
endmodule
