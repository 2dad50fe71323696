module tiny (clk,
    d,
    q);
 input clk;
 input [1:0] d;
 output [1:0] q;

 wire \stage.a ;
 wire net1;

 sg13g2_inv_1 _1_ (.A(d[0]),
    .Y(\stage.a ));
 sg13g2_inv_1 \u$2  (.A(\stage.a ),
    .Y(q[0]));
 sg13g2_buf_1 _3_ (.A(d[1]),
    .X(q[1]));
 sg13g2_inv_1 clkload0 (.A(clk));
endmodule
