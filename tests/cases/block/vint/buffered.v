// V_int check case: a buffer between a port and a shifter
module top (a, \b[0] , y);
 input [1:0] a;
 input \b[0] ;
 output [2:0] y;

 wire n;
 wire m;

 inv extra (.A(a[0]), .Y(m));
 shift first (.A(m),
    .Y(y[0]));
 shift second (.A(a[1]),
    .Y(n));
 shift third (.A(a[1]),
    .Y(y[2]));
 inv out (.A(n),
    .Y(y[1]));
endmodule
