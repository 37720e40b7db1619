module buf_8_top (a, x);
  input a;
  output x;

  sg13g2_buf_8 u1 (.A(a), .X(x));
endmodule
