// The cell's module and a second one
module two_modules (A, Y);
  input A;
  output Y;
  assign Y = ~A;
endmodule

module two_modules_spare (A);
  input A;
endmodule
