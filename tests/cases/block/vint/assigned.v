// V_int check case: the port reaches the shifter through an assign
module top (a, y);
 input a;
 output y;

 wire m;

 assign m = a;
 shift only (.A(m),
    .Y(y));
endmodule
