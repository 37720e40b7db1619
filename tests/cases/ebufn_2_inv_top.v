module ebufn_2_inv_top (a, te_b, y);
  input a, te_b;
  output y;
  wire z;
  sg13g2_ebufn_2 u1 (.A(a), .TE_B(te_b), .Z(z));
  sg13g2_inv_1 u2 (.A(z), .Y(y));
endmodule
