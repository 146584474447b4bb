.subckt counter ck rst q0 q1 q2 q3 q0_b q1_b q2_b q3_b vdd vss
xbit0 ck rst vdd q0 q0_b vdd vss counter_stage
xbit1 ck rst q0 q1 q1_b vdd vss counter_stage
xbit2 ck rst carry2 q2 q2_b vdd vss counter_stage
xbit3 ck rst carry3 q3 q3_b vdd vss counter_stage

* LOOK-AHEAD ENABLES
* carry2 is high while q is xx11 and carry3 while q is x111, each registered from the count before.
* next2 = NOR2(q0, q1_b) and next3 = NOR3(q0, q1_b, q2_b), so each enable is one gate behind q.
xmn_next2_q0 next2 q0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pull-down
xmn_next2_q1 next2 q1_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pull-down
xmp_next2_q0 next2_pull q0 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ two in series into a flop
xmp_next2_q1 next2 q1_b next2_pull vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ two in series into a flop
xcarry2 next2 ck rst carry2 carry2_b vdd vss tspc_dff
xmn_next3_q0 next3 q0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pull-down
xmn_next3_q1 next3 q1_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pull-down
xmn_next3_q2 next3 q2_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pull-down
xmp_next3_q0 next3_pull0 q0 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three in series into a flop
xmp_next3_q1 next3_pull1 q1_b next3_pull0 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three in series into a flop
xmp_next3_q2 next3 q2_b next3_pull1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three in series into a flop
xcarry3 next3 ck rst carry3 carry3_b vdd vss tspc_dff

* WIRING
cw_ck ck vss 6f $ estimated wire load
cw_q0 q0 vss 2f $ estimated wire load
cw_q1 q1 vss 2f $ estimated wire load
cw_q2 q2 vss 2f $ estimated wire load
cw_q3 q3 vss 2f $ estimated wire load
cw_q0_b q0_b vss 2f $ estimated wire load
cw_q1_b q1_b vss 2f $ estimated wire load
cw_q2_b q2_b vss 2f $ estimated wire load
cw_q3_b q3_b vss 2f $ estimated wire load
.ends
