// Y is not a port of the model
module without_y (A);
  input A;
endmodule
