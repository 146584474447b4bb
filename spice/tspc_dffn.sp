.subckt tspc_dffn d ck rst q vdd vss
* RESET INVERTER
xmp_rst rst_b rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xmn_rst rst_b rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum

* STAGE 1, TRANSPARENT WHILE CK HIGH
xmp_d stage1 d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ single pfet, about twice the nfet stack strength
xmn_ck1 stage1 ck stage1_stack vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three in series with the reset cut-off, sets the setup time
xmn_d stage1_stack d stage1_reset vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three in series with the reset cut-off, sets the setup time
xmn_rst1 stage1_reset rst_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three in series with the reset cut-off, sets the setup time
xmp_rst1 stage1 rst_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds stage1 high in reset only

* STAGE 2, DISCHARGED WHILE CK HIGH
xmn_ck2 stage2 ck vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ discharge has half a period
xmp_stage1 stage2_stack stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two pfets in series, first rise after ck
xmp_ck2 stage2 ck stage2_stack vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two pfets in series, first rise after ck
xmn_rst2 stage2 rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds stage2 low in reset only

* STAGE 3
xmn_stage2 stage3 stage2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fall of stage3 sets the rise of q
xmp_stage2 stage3_stack stage2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two pfets in series, kept small to speed the rise of q
xmp_ck3 stage3 ck stage3_stack vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clock next to stage3 so it keeps its charge while ck is high
xmp_rst3 stage3 rst_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds stage3 high in reset only

* OUTPUT
xmp_q q stage3 vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ drives the done port and its own hold inverter
xmn_q q stage3 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives the done port and its own hold inverter
.ends
