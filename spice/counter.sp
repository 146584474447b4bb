.subckt counter ck rst q0 q1 q2 q3 q0_b q1_b q2_b q3_b vdd vss
xbit0 ck rst vdd q0 q0_b vdd vss counter_stage
xbit1 ck rst q0 q1 q1_b vdd vss counter_stage
xbit2 ck rst carry2 q2 q2_b vdd vss counter_stage
xbit3 ck rst carry3 q3 q3_b vdd vss counter_stage

* LOOK-AHEAD ENABLES
* carry2 is high while q is xx11 and carry3 while q is x111, each registered from the count before.
* next2 = q1 & !q0 and next3 = q2 & next2 are pass-gate muxes with a pull-down, so neither waits for an inverter.
xmn_next2_pass next2 q0_b q1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pass gate into a flop and the next3 mux
xmp_next2_pass next2 q0 q1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ pass gate into a flop and the next3 mux
xmn_next2_low next2 q0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pulls next2 low while q0 is high
xcarry2 next2 ck rst carry2 vdd vss tspc_dff
xmn_next3_pass next3 q2 next2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pass gate into a flop
xmp_next3_pass next3 q2_b next2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ pass gate into a flop
xmn_next3_low next3 q2_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pulls next3 low while q2 is low
xcarry3 next3 ck rst carry3 vdd vss tspc_dff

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
