module pair(a, b, y, q);
  input a;
  input b;
  output y;
  output q;
  wire _0_;
  sg13g2_nand2_1 _1_ (.A(a), .B(b), .Y(_0_));
  sg13g2_dfrbpq_1 \state_reg[0] (.CLK(a), .D(_0_), .Q(q), .RESET_B(b));
  sg13g2_inv_1 _2_ (.A(_0_), .Y(y));
endmodule
