// ANSI header: directions inside the port list
module ansi (input A, output Y, inout Z);
  assign Y = ~A;
endmodule
