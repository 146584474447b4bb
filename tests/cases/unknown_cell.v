module unknown_cell(a, y);
  input a;
  output y;
  sky130_fd_sc_hd__inv_7 u_inv (.A(a), .Y(y));
endmodule
