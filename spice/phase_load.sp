.subckt phase_load in vdd vss

* INPUT
* The clock buffer's input stage and the gates that it drives, so pb and pc see the load and the
* Miller edge that pa sees. The buffer's later stages switched 90 fF a dummy every ring period.
xmp_in in_b in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in clock_buffer
xmn_in in_b in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as in clock_buffer

* SECOND-STAGE GATES
xmp_next next in_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ as in clock_buffer
xmn_next next in_b vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ as in clock_buffer
xmp_early early in_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ as in clock_buffer
xmn_early early in_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as in clock_buffer
.ends
