module tiny (a,
    b,
    y);
 input a;
 input b;
 output y;

 wire n1;
 wire n2;

 sg13g2_inv_1 _1_ (.A(a),
    .Y(n1));
 ilex_oai22_1 _2_ (.A1(n1),
    .A2(b),
    .B1(a),
    .B2(n2),
    .Y(n2));
 ilex_oai22_1 \u_sel[0]  (.A1(n1), .A2(b), .B1(a), .B2(n2), .Y(y));
 /* sg13g2_inv_1 _9_ (.A(a), .Y()); */
 ilex_oai22_1 _3_ (.A1(a),
    .A2(a),
    .B1(b),
    .B2(b),
    .Y());
 sg13g2_inv_1 _4_ (.A(n2),
    .Y());
endmodule
