.subckt clock_buffer in ck ck_b vdd vss
* INPUT
xmp_in in_b in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 2 fF on the ring node
xmn_in in_b in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 2 fF on the ring node

* CK DRIVER
xmp_in_buffered in_buffered in_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ fan-out of three
xmn_in_buffered in_buffered in_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fan-out of three
xmp_ck_early ck_early_b in_buffered vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ fan-out of three
xmn_ck_early ck_early_b in_buffered vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fan-out of three
xmp_ck ck ck_early_b vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ eleven flops and wire, about 150 fF
xmn_ck ck ck_early_b vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ eleven flops and wire, about 150 fF

* CK_B DRIVER
* One stage short of the ck chain, at a higher fan-out, so the edges of ck_b line up with those of ck.
xmp_ck_b_early ck_b_early in_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slowed to match the ck chain
xmn_ck_b_early ck_b_early in_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slowed to match the ck chain
xmp_ck_b ck_b ck_b_early vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ two flops and wire, about 30 fF
xmn_ck_b ck_b ck_b_early vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ two flops and wire, about 30 fF
.ends
