module two_cells(clk, rst_n, d, q);
  input clk;
  input rst_n;
  input d;
  output q;
  wire d_b;
  sky130_fd_sc_hd__inv_1 u_inv (
    .Y(d_b),
    .A(d)
  );
  sky130_fd_sc_hd__dfrtp_1 u_flop (
    .Q(q),
    .CLK(clk),
    .D(d_b),
    .RESET_B(rst_n)
  );
endmodule
