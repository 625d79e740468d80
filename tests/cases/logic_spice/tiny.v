// two input buffers, an inverter and a clock load with its output left open
module tiny (a,
    rst_n,
    y);
 input a;
 input rst_n;
 output [1:0] y;

 wire n1;
 wire \bus[3] ;

 sg13g2_buf_1 input1 (.A(a),
    .X(n1));
 sg13g2_inv_1 \y[0]$_DFF_  (.A(n1),
    .Y(y[0]));
 sg13g2_buf_1 input2 (.A(rst_n),
    .X(\bus[3] ));
 sg13g2_inv_1 _5_ (.A(\bus[3] ),
    .Y(y[1]));
 sg13g2_buf_1 clkload0 (.A(n1));
endmodule
