.subckt tspc_dff d ck rst q q_b vdd vss
* RESET INVERTER
xmp_rst rst_b rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xmn_rst rst_b rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum

* STAGE 1, TRANSPARENT WHILE CK LOW
xmp_d stage1_pull d vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two in series, sets the setup time of a falling d
xmp_ck1 stage1 ck stage1_pull vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two in series, sets the setup time of a falling d
xmn_d stage1 d stage1_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series with the reset cut-off
xmn_rst1 stage1_stack rst_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the data nfet
xmp_rst1 stage1 rst_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds stage1 high in reset only

* STAGE 2, PRECHARGED WHILE CK LOW
xmp_ck2 stage2 ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge has half a period
xmn_stage1 stage2 stage1 stage2_stack vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series, first fall after ck
xmn_ck2 stage2_stack ck vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series, first fall after ck

* STAGE 3
xmp_stage2 stage3 stage2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ rise of stage3 sets the fall of q
xmn_ck3 stage3 ck stage3_stack vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clock next to stage3 so it keeps its charge while ck is low
xmn_stage2 stage3_stack stage2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series, sets the rise of q
xmp_rst3 stage3 rst_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds stage3 high in reset only

* OUTPUT
xmp_q q stage3 vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ up to about 30 fF of gates, muxes and wire, wider nfet for the slower fall
xmn_q q stage3 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ up to about 30 fF of gates, muxes and wire, wider nfet for the slower fall

* COMPLEMENT
* q_b is taken from stage3 through a lightly loaded inverter, so it does not wait for the q load.
xmp_light q_light stage3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ one inverter input
xmn_light q_light stage3 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ one inverter input
xmp_q_b q_b q_light vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ compare muxes, look-ahead gates and wire, as q
xmn_q_b q_b q_light vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ compare muxes, look-ahead gates and wire, as q
.ends
