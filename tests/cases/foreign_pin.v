module foreign_pin(a, y);
  input a;
  output y;
  sky130_fd_sc_hd__inv_1 u_inv (.A(a), .B(a), .Y(y));
endmodule
