// V_int check case: a statement of no known kind
module top (a, y);
 input a;
 output y;

 shift only (.A(a),
    .Y(y));
 always @(a) y = a;
endmodule
