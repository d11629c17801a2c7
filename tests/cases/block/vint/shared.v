// V_int check case: a V_ext inverter on a shifter's V_int net
module top (a, \b[0] , y);
 input [1:0] a;
 input \b[0] ;
 output [2:0] y;

 wire n;

 shift first (.A(a[0]),
    .Y(y[0]));
 shift second (.A(a[1]),
    .Y(n));
 shift third (.A(a[1]),
    .Y(y[2]));
 inv out (.A(a[0]),
    .Y(y[1]));
endmodule
