.subckt envelope ck ck_b rst q0 q1 q2 q3 q0_b q1_b q2_b q3_b start0 start1 start2 start3 stop0 stop1 stop2 stop3 env0 env1 env2 env3 env0_b env1_b env2_b env3_b done vdd vss
* START - 1 DECODE
xstart_decode start0 start1 start2 start3 start_minus0 start_minus1 start_minus2 start_minus3 start_minus0_b start_minus1_b start_minus2_b start_minus3_b vdd vss count_decode

* START COMPARE
* Each mux passes the bit of q that differs from start - 1, so the NOR4 is high on a match.
xmn_start_one0 start_differ0 start_minus0 q0_b vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ static pass gate into one NOR4 input
xmp_start_one0 start_differ0 start_minus0_b q0_b vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ static pass gate into one NOR4 input
xmn_start_zero0 start_differ0 start_minus0_b q0 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ static pass gate into one NOR4 input
xmp_start_zero0 start_differ0 start_minus0 q0 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ static pass gate into one NOR4 input
xmn_start_one1 start_differ1 start_minus1 q1_b vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ static pass gate into one NOR4 input
xmp_start_one1 start_differ1 start_minus1_b q1_b vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ static pass gate into one NOR4 input
xmn_start_zero1 start_differ1 start_minus1_b q1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ static pass gate into one NOR4 input
xmp_start_zero1 start_differ1 start_minus1 q1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ static pass gate into one NOR4 input
xmn_start_one2 start_differ2 start_minus2 q2_b vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ static pass gate into one NOR4 input
xmp_start_one2 start_differ2 start_minus2_b q2_b vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ static pass gate into one NOR4 input
xmn_start_zero2 start_differ2 start_minus2_b q2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ static pass gate into one NOR4 input
xmp_start_zero2 start_differ2 start_minus2 q2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ static pass gate into one NOR4 input
xmn_start_one3 start_differ3 start_minus3 q3_b vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ static pass gate into one NOR4 input
xmp_start_one3 start_differ3 start_minus3_b q3_b vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ static pass gate into one NOR4 input
xmn_start_zero3 start_differ3 start_minus3_b q3 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ static pass gate into one NOR4 input
xmp_start_zero3 start_differ3 start_minus3 q3 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ static pass gate into one NOR4 input
xmp_start_match0 start_pull0 start_differ0 vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ four in series, the match rises in one gate
xmp_start_match1 start_pull1 start_differ1 start_pull0 vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ four in series, the match rises in one gate
xmp_start_match2 start_pull2 start_differ2 start_pull1 vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ four in series, the match rises in one gate
xmp_start_match3 start_match start_differ3 start_pull2 vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ four in series, the match rises in one gate
xmn_start_match0 start_match start_differ0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parallel pull-down
xmn_start_match1 start_match start_differ1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parallel pull-down
xmn_start_match2 start_match start_differ2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parallel pull-down
xmn_start_match3 start_match start_differ3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parallel pull-down
xstart_hit start_match ck rst start_hit vdd vss tspc_dff

* STOP - 1 DECODE
xstop_decode stop0 stop1 stop2 stop3 stop_minus0 stop_minus1 stop_minus2 stop_minus3 stop_minus0_b stop_minus1_b stop_minus2_b stop_minus3_b vdd vss count_decode

* STOP COMPARE
* Each mux passes the bit of q that differs from stop - 1, so the NOR4 is high on a match.
xmn_stop_one0 stop_differ0 stop_minus0 q0_b vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ static pass gate into one NOR4 input
xmp_stop_one0 stop_differ0 stop_minus0_b q0_b vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ static pass gate into one NOR4 input
xmn_stop_zero0 stop_differ0 stop_minus0_b q0 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ static pass gate into one NOR4 input
xmp_stop_zero0 stop_differ0 stop_minus0 q0 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ static pass gate into one NOR4 input
xmn_stop_one1 stop_differ1 stop_minus1 q1_b vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ static pass gate into one NOR4 input
xmp_stop_one1 stop_differ1 stop_minus1_b q1_b vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ static pass gate into one NOR4 input
xmn_stop_zero1 stop_differ1 stop_minus1_b q1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ static pass gate into one NOR4 input
xmp_stop_zero1 stop_differ1 stop_minus1 q1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ static pass gate into one NOR4 input
xmn_stop_one2 stop_differ2 stop_minus2 q2_b vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ static pass gate into one NOR4 input
xmp_stop_one2 stop_differ2 stop_minus2_b q2_b vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ static pass gate into one NOR4 input
xmn_stop_zero2 stop_differ2 stop_minus2_b q2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ static pass gate into one NOR4 input
xmp_stop_zero2 stop_differ2 stop_minus2 q2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ static pass gate into one NOR4 input
xmn_stop_one3 stop_differ3 stop_minus3 q3_b vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ static pass gate into one NOR4 input
xmp_stop_one3 stop_differ3 stop_minus3_b q3_b vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ static pass gate into one NOR4 input
xmn_stop_zero3 stop_differ3 stop_minus3_b q3 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ static pass gate into one NOR4 input
xmp_stop_zero3 stop_differ3 stop_minus3 q3 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ static pass gate into one NOR4 input
xmp_stop_match0 stop_pull0 stop_differ0 vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ four in series, the match rises in one gate
xmp_stop_match1 stop_pull1 stop_differ1 stop_pull0 vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ four in series, the match rises in one gate
xmp_stop_match2 stop_pull2 stop_differ2 stop_pull1 vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ four in series, the match rises in one gate
xmp_stop_match3 stop_match stop_differ3 stop_pull2 vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ four in series, the match rises in one gate
xmn_stop_match0 stop_match stop_differ0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parallel pull-down
xmn_stop_match1 stop_match stop_differ1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parallel pull-down
xmn_stop_match2 stop_match stop_differ2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parallel pull-down
xmn_stop_match3 stop_match stop_differ3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parallel pull-down
xstop_hit stop_match ck rst stop_hit vdd vss tspc_dff

* ENV0 SET AND CLEAR
* env0_next = start_hit | env0 & !stop_hit, one OAI21 on the registered matches.
xmp_start_hit start_hit_b start_hit vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ one OAI21 input
xmn_start_hit start_hit_b start_hit vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one OAI21 input
xmn_env0_hold env0_next env0_b env0_stack vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two in series
xmn_env0_clear env0_next stop_hit env0_stack vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two in series
xmn_env0_set env0_stack start_hit_b vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two in series
xmp_env0_hold env0_pull env0_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ two in series
xmp_env0_clear env0_next stop_hit env0_pull vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ two in series
xmp_env0_set env0_next start_hit_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ single pfet
xenv0 env0_next ck rst env0 vdd vss tspc_dff

* DELAY LINE
xenv1 env0 ck_b rst env1 vdd vss tspc_dff
xenv2 env1 ck rst env2 vdd vss tspc_dff
xenv3 env2 ck_b rst env3 vdd vss tspc_dff

* ENVELOPE COMPLEMENTS
xmp_env0 env0_b env0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ one slice latch pair and wire
xmn_env0 env0_b env0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one slice latch pair and wire
xmp_env1 env1_b env1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ one slice latch pair and wire
xmn_env1 env1_b env1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one slice latch pair and wire
xmp_env2 env2_b env2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ one slice latch pair and wire
xmn_env2 env2_b env2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one slice latch pair and wire
xmp_env3 env3_b env3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ one slice latch pair and wire
xmn_env3 env3_b env3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one slice latch pair and wire

* DONE
* env3 & !env1 holds only in the count after env1 falls, so done rises at the edge where env3 falls.
* The time-out decodes q >= 14, which holds for two counts, so the falling edge at q = 15 samples it
* a full count after it settles even where the half-count sample at q = 14 is missed. done holds until reset.
xmn_timeout0 timeout_stack0 q3 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three in series
xmn_timeout1 timeout_stack1 q2 timeout_stack0 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three in series
xmn_timeout2 timeout_b q1 timeout_stack1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three in series
xmp_timeout0 timeout_b q3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parallel pull-up
xmp_timeout1 timeout_b q2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parallel pull-up
xmp_timeout2 timeout_b q1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parallel pull-up
xmn_finish_env3 finish_b env3 finish_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
xmn_finish_env1 finish_stack env1_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
xmp_finish_env3 finish_b env3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pull-up
xmp_finish_env1 finish_b env1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pull-up
xmp_done done_b done vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one gate input
xmn_done done_b done vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one gate input
xmn_done_timeout done_next timeout_b done_stack0 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series
xmn_done_finish done_stack0 finish_b done_stack1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series
xmn_done_hold done_stack1 done_b vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series
xmp_done_timeout done_next timeout_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pull-up
xmp_done_finish done_next finish_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pull-up
xmp_done_hold done_next done_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pull-up
xdone done_next ck rst done vdd vss tspc_dffn

* WIRING
cw_ck ck vss 6f $ estimated wire load
cw_ck_b ck_b vss 3f $ estimated wire load
cw_start_match start_match vss 1f $ estimated wire load
cw_stop_match stop_match vss 1f $ estimated wire load
cw_env0_next env0_next vss 1f $ estimated wire load
.ends

