module two_drivers (a, te_b, b, z, y);
  input a;
  input te_b;
  input b;
  output z;
  output y;
  sky130_fd_sc_hd__ebufn_2 u1 (.A(a), .TE_B(te_b), .Z(z));
  sky130_fd_sc_hd__inv_1 u2 (.A(b), .Y(y));
endmodule
