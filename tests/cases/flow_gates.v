module selpa_dig (clk,
    pd,
    valid,
    d,
    flash,
    s1,
    s2,
    s3,
    s4);
 input clk;
 input pd;
 output valid;
 output [5:0] d;
 input [2:0] flash;
 input [1:0] s1;
 input [1:0] s2;
 input [1:0] s3;
 input [1:0] s4;

 wire \mid[0] ;
 wire clknet_0_clk;

 sg13g2_buf_1 out_buf (.A(s1[1]),
    .X(d[5]));
 sg13g2_inv_1 \inv[0]$_x_  (.A(s1[0]),
    .Y(\mid[0] ));
 sg13g2_buf_1 valid_buf (.A(flash[2]),
    .X(valid));
 sg13g2_buf_1 clkbuf (.A(clk),
    .X(clknet_0_clk));
 sg13g2_buf_1 clkload0 (.A(clknet_0_clk));
 sg13g2_fill_1 FILLER_0_1 ();
endmodule
