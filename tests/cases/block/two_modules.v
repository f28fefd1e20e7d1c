module inner (a,
    y);
 input a;
 output y;

 sg13g2_inv_1 _1_ (.A(a),
    .Y(y));
endmodule

module tiny (a,
    y);
 input a;
 output y;

 inner u (.a(a),
    .y(y));
endmodule
