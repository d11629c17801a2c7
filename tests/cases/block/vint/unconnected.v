// V_int check case: a shifter with its A left open
module top (a, y);
 input a;
 output y;

 shift only (.A(),
    .Y(y));
endmodule
