module open_input(clk, d, q);
  input clk;
  input d;
  output q;
  sky130_fd_sc_hd__dfrtp_1 u_flop (.CLK(clk), .D(d), .Q(q));
endmodule
