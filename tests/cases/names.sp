.subckt names a[1] a[0] b y z w k vdd vss
xu_nand a[1] count[0] vss vss vdd vdd y sky130_fd_sc_hd__nand2_1
xu_one vdd vss vss vdd vdd count[0] sky130_fd_sc_hd__inv_1
xu_tie vss vss vdd vdd u_tie_HI_open tie sky130_fd_sc_hd__conb_1
xu_flop b tie a[0] vdd vss vss vdd vdd k u_flop_Q_N_open sky130_fd_sc_hd__dfbbn_1
xu_tap vss vdd sky130_fd_sc_hd__tapvpwrvgnd_1
* z follows b (line 22), and a subcircuit cannot join two ports, so a kit buffer drives it
xassign0 b vss vss vdd vdd z sky130_fd_sc_hd__buf_2
* w is a port tied to 0 (line 23), so a kit tie cell drives it
xassign1 vss vss vdd vdd assign1_HI_open w sky130_fd_sc_hd__conb_1
.ends
