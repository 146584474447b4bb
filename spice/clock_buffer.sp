.subckt clock_buffer in ck ck_b vdd vss
* INPUT
xmp_in in_b in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 2 fF on the ring node
xmn_in in_b in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 2 fF on the ring node

* CK DRIVER
xmp_in_buffered in_buffered in_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ fan-out of three
xmn_in_buffered in_buffered in_b vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ fan-out of three
xmp_ck_early ck_early_b in_buffered vdd vdd sky130_fd_pr__pfet_01v8 w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ fan-out of three
xmn_ck_early ck_early_b in_buffered vss vss sky130_fd_pr__nfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38 $ fan-out of three
xmp_ck ck ck_early_b vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16 $ eighteen flops, three latches and wire, about 250 fF
xmn_ck ck ck_early_b vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ eighteen flops, three latches and wire, about 250 fF

* CK_B DRIVER
* One stage short of the ck chain and slowed, so the edges of ck_b line up with those of ck. The
* delay-line latches open on ck and ck_b together, so a ck_b edge that leads moves an envelope edge
* towards the ck edge before it.
xmp_ck_b_early ck_b_early in_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ weak, sets the fall of ck_b against the rise of ck
xmn_ck_b_early ck_b_early in_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel, sets the rise of ck_b against the fall of ck
xmp_ck_b ck_b ck_b_early vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ three latches and wire, about 25 fF
xmn_ck_b ck_b ck_b_early vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ three latches and wire, about 25 fF
.ends
