module tiny (clk,
    a,
    b,
    y);
 input clk;
 input a;
 input b;
 output y;

 wire n1;
 wire n2;
 wire \q$_DFF_P_ ;

 sg13g2_inv_1 _1_ (.A(a),
    .Y(n1));
 ilex_oai22_1 _2_ (.A1(n1),
    .A2(b),
    .B1(a),
    .B2(n2),
    .Y(y));
 sg13g2_inv_1 _3_ (.A(b),
    .Y(n2));
 ilex_dfsei_1 \q$_DFF_P_  (.CLK(clk),
    .D(n2),
    .Q(\q$_DFF_P_ ));
 sg13g2_inv_1 _4_ (.A(n1), .Y());
 // ilex_oai22_1 _5_ (.A1(a), .A2(b), .B1(a), .B2(b), .Y());
 assign b_copy = b;
endmodule
