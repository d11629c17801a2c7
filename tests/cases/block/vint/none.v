// V_int check case: no shifter
module top (a, y);
 input a;
 output y;

 inv only (.A(a),
    .Y(y));
endmodule
