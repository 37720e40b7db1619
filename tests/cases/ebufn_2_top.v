module ebufn_2_top (a, te_b, z);
  input a, te_b;
  output z;
  sg13g2_ebufn_2 u1 (.A(a), .TE_B(te_b), .Z(z));
endmodule
