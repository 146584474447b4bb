.subckt two_cells clk rst_n d q vdd vss
xu_inv d vss vss vdd vdd d_b sky130_fd_sc_hd__inv_1
xu_flop clk d_b rst_n vss vss vdd vdd q sky130_fd_sc_hd__dfrtp_1
.ends
