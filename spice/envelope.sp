.subckt envelope ck ck_b rst q0 q1 q2 q3 q0_b q1_b q2_b q3_b start0 start1 start2 start3 stop0 stop1 stop2 stop3 env0 env1 env2 env3 env0_b env1_b env2_b env3_b done vdd vss
* START - 2 AND STOP - 2 DECODE
* Each match is taken two counts ahead. A row of bit flops registers q == Start - 2 bit by bit, and
* the match flop ANDs the row in its own first stage, so start_hit is high while q is Start.
xstart_decode start0 start1 start2 start3 start_minus0 start_minus1 start_minus2 start_minus3 start_minus0_b start_minus1_b start_minus2_b start_minus3_b vdd vss count_decode
xstop_decode stop0 stop1 stop2 stop3 stop_minus0 stop_minus1 stop_minus2 stop_minus3 stop_minus0_b stop_minus1_b stop_minus2_b stop_minus3_b vdd vss count_decode

* START = 1
* Start - 2 wraps to 15, which the bit flops never hold in the first count, so start_one and the
* first-count flag set the match instead.
xmn_one0 one_stack0 start_minus0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_one1 one_stack1 start_minus1 one_stack0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_one2 one_stack2 start_minus2 one_stack1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_one3 start_one_b start_minus3 one_stack2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp_one0 start_one_b start_minus0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_one1 start_one_b start_minus1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_one2 start_one_b start_minus2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_one3 start_one_b start_minus3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_one start_one start_one_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_one start_one start_one_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* FIRST-COUNT FLAG
* A NOR latch set by reset and cleared by the first rising ck edge, so first falls one gate after
* that edge and stays low for the rest of the pulse.
xmn_first_ck first ck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears first one gate after ck
xmn_first_hold first first_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_first_ck first_pull ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp_first_hold first first_b first_pull vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_first_b_rst first_b rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_first_b_hold first_b first vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_first_b_rst first_b_pull rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp_first_b_hold first_b first first_b_pull vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* START BIT FLOPS
* Each pass-gate mux takes q or q_b as Start - 2 selects, so a bit flop holds 1 where the bits agree.
xmn_start_one0 start_equal_d0 start_minus0 q0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pass gate into the bit flop
xmp_start_one0 start_equal_d0 start_minus0_b q0 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ pass gate into the bit flop
xmn_start_zero0 start_equal_d0 start_minus0_b q0_b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pass gate into the bit flop
xmp_start_zero0 start_equal_d0 start_minus0 q0_b vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ pass gate into the bit flop
xstart_equal0 start_equal_d0 ck rst start_equal0 start_equal_b0 vdd vss tspc_dff
xmn_start_one1 start_equal_d1 start_minus1 q1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pass gate into the bit flop
xmp_start_one1 start_equal_d1 start_minus1_b q1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ pass gate into the bit flop
xmn_start_zero1 start_equal_d1 start_minus1_b q1_b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pass gate into the bit flop
xmp_start_zero1 start_equal_d1 start_minus1 q1_b vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ pass gate into the bit flop
xstart_equal1 start_equal_d1 ck rst start_equal1 start_equal_b1 vdd vss tspc_dff
xmn_start_one2 start_equal_d2 start_minus2 q2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pass gate into the bit flop
xmp_start_one2 start_equal_d2 start_minus2_b q2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ pass gate into the bit flop
xmn_start_zero2 start_equal_d2 start_minus2_b q2_b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pass gate into the bit flop
xmp_start_zero2 start_equal_d2 start_minus2 q2_b vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ pass gate into the bit flop
xstart_equal2 start_equal_d2 ck rst start_equal2 start_equal_b2 vdd vss tspc_dff
xmn_start_one3 start_equal_d3 start_minus3 q3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pass gate into the bit flop
xmp_start_one3 start_equal_d3 start_minus3_b q3 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ pass gate into the bit flop
xmn_start_zero3 start_equal_d3 start_minus3_b q3_b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pass gate into the bit flop
xmp_start_zero3 start_equal_d3 start_minus3 q3_b vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ pass gate into the bit flop
xstart_equal3 start_equal_d3 ck rst start_equal3 start_equal_b3 vdd vss tspc_dff

* STOP BIT FLOPS
xmn_stop_one0 stop_equal_d0 stop_minus0 q0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pass gate into the bit flop
xmp_stop_one0 stop_equal_d0 stop_minus0_b q0 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ pass gate into the bit flop
xmn_stop_zero0 stop_equal_d0 stop_minus0_b q0_b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pass gate into the bit flop
xmp_stop_zero0 stop_equal_d0 stop_minus0 q0_b vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ pass gate into the bit flop
xstop_equal0 stop_equal_d0 ck rst stop_equal0 stop_equal_b0 vdd vss tspc_dff
xmn_stop_one1 stop_equal_d1 stop_minus1 q1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pass gate into the bit flop
xmp_stop_one1 stop_equal_d1 stop_minus1_b q1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ pass gate into the bit flop
xmn_stop_zero1 stop_equal_d1 stop_minus1_b q1_b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pass gate into the bit flop
xmp_stop_zero1 stop_equal_d1 stop_minus1 q1_b vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ pass gate into the bit flop
xstop_equal1 stop_equal_d1 ck rst stop_equal1 stop_equal_b1 vdd vss tspc_dff
xmn_stop_one2 stop_equal_d2 stop_minus2 q2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pass gate into the bit flop
xmp_stop_one2 stop_equal_d2 stop_minus2_b q2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ pass gate into the bit flop
xmn_stop_zero2 stop_equal_d2 stop_minus2_b q2_b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pass gate into the bit flop
xmp_stop_zero2 stop_equal_d2 stop_minus2 q2_b vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ pass gate into the bit flop
xstop_equal2 stop_equal_d2 ck rst stop_equal2 stop_equal_b2 vdd vss tspc_dff
xmn_stop_one3 stop_equal_d3 stop_minus3 q3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pass gate into the bit flop
xmp_stop_one3 stop_equal_d3 stop_minus3_b q3 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ pass gate into the bit flop
xmn_stop_zero3 stop_equal_d3 stop_minus3_b q3_b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pass gate into the bit flop
xmp_stop_zero3 stop_equal_d3 stop_minus3 q3_b vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ pass gate into the bit flop
xstop_equal3 stop_equal_d3 ck rst stop_equal3 stop_equal_b3 vdd vss tspc_dff

* START MATCH FLOP
* A TSPC flop whose first stage is NOT(all four bits equal + first start_one). Its first stage
* is static while ck is low, so it needs no reset devices.
xmn_start_hit_e0 start_hit_s1 start_equal0 start_hit_n1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four in series
xmn_start_hit_e1 start_hit_n1 start_equal1 start_hit_n2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four in series
xmn_start_hit_e2 start_hit_n2 start_equal2 start_hit_n3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four in series
xmn_start_hit_e3 start_hit_n3 start_equal3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four in series
xmn_start_hit_first start_hit_s1 first start_hit_n4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ first count only
xmn_start_hit_one start_hit_n4 start_one vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ first count only
xmp_start_hit_e0 start_hit_p1 start_equal0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ parallel, then two more in series
xmp_start_hit_e1 start_hit_p1 start_equal1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ parallel, then two more in series
xmp_start_hit_e2 start_hit_p1 start_equal2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ parallel, then two more in series
xmp_start_hit_e3 start_hit_p1 start_equal3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ parallel, then two more in series
xmp_start_hit_first start_hit_p2 first start_hit_p1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three in series
xmp_start_hit_one start_hit_p2 start_one start_hit_p1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three in series
xmp_start_hit_ck1 start_hit_s1 ck start_hit_p2 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three in series
xmp_start_hit_ck2 start_hit_s2 ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge has half a period
xmn_start_hit_s1 start_hit_s2 start_hit_s1 start_hit_s2n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as in tspc_dff
xmn_start_hit_ck2 start_hit_s2n ck vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as in tspc_dff
xmp_start_hit_s2 start_hit_s3 start_hit_s2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as in tspc_dff
xmn_start_hit_ck3 start_hit_s3 ck start_hit_s3n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as in tspc_dff
xmn_start_hit_s2 start_hit_s3n start_hit_s2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as in tspc_dff
xmp_start_hit_rst start_hit_s3 rst_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds stage 3 high in reset only
xmp_start_hit_q start_hit start_hit_s3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one gate of the ENV0 flop
xmn_start_hit_q start_hit start_hit_s3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one gate of the ENV0 flop

* STOP MATCH
* stop_hit_b is low while q is Stop. Its flop resets low, which only blocks the hold of an ENV0
* that is already low.
xmn_stop_match0 stop_match_b stop_equal0 stop_stack0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four in series
xmn_stop_match1 stop_stack0 stop_equal1 stop_stack1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four in series
xmn_stop_match2 stop_stack1 stop_equal2 stop_stack2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four in series
xmn_stop_match3 stop_stack2 stop_equal3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four in series
xmp_stop_match0 stop_match_b stop_equal0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parallel pull-up
xmp_stop_match1 stop_match_b stop_equal1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parallel pull-up
xmp_stop_match2 stop_match_b stop_equal2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parallel pull-up
xmp_stop_match3 stop_match_b stop_equal3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parallel pull-up
xstop_hit stop_match_b ck rst stop_hit_b stop_hit vdd vss tspc_dff

* ENV0 FLOP
* A TSPC flop whose first stage is NOT(start_hit + env0 stop_hit_b), so ENV0 sets one count after
* start_hit and clears one count after stop_hit_b with one gate behind each flop.
xmn_env0_set env0_s1 start_hit vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ single nfet
xmn_env0_hold env0_s1 env0 env0_n1 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ two in series
xmn_env0_keep env0_n1 stop_hit_b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ two in series
xmp_env0_set env0_p1 start_hit vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three in series
xmp_env0_hold env0_p2 env0 env0_p1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three in series
xmp_env0_keep env0_p2 stop_hit_b env0_p1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three in series
xmp_env0_ck1 env0_s1 ck env0_p2 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three in series
xmp_env0_ck2 env0_s2 ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge has half a period
xmn_env0_s1 env0_s2 env0_s1 env0_s2n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as in tspc_dff
xmn_env0_ck2 env0_s2n ck vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as in tspc_dff
xmp_env0_s2 env0_s3 env0_s2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as in tspc_dff
xmn_env0_ck3 env0_s3 ck env0_s3n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as in tspc_dff
xmn_env0_s2 env0_s3n env0_s2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as in tspc_dff
xmp_env0_rst env0_s3 rst_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds stage 3 high in reset only
xmp_env0_q env0 env0_s3 vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ slices, delay line and its own first stage
xmn_env0_q env0 env0_s3 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ slices, delay line and its own first stage

* RESET COMPLEMENT
xmp_rst rst_b rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_rst rst_b rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* DELAY LINE
* Three latches, open while ck is low, high and low in turn. Each passes its input at the half-count
* edge that opens it, and an input that comes after that edge only moves the output later, never by
* a whole count. Each is a clocked inverter with the clock devices next to its storage node, then
* an inverter that drives the envelope line.
xmp_env1_in env1_pull env0 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ two in series, writes the node within a short half-count
xmp_env1_open env1_store ck env1_pull vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ two in series, writes the node within a short half-count
xmn_env1_open env1_store ck_b env1_push vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ two in series
xmn_env1_in env1_push env0 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ two in series
xmp_env1_rst env1_store rst_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the node high in reset only
xmp_env1_q env1 env1_store vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ a slice pair, the next latch and wire
xmn_env1_q env1 env1_store vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ a slice pair, the next latch and wire

xmp_env2_in env2_pull env1 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ two in series, writes the node within a short half-count
xmp_env2_open env2_store ck_b env2_pull vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ two in series, writes the node within a short half-count
xmn_env2_open env2_store ck env2_push vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ two in series
xmn_env2_in env2_push env1 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ two in series
xmp_env2_rst env2_store rst_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the node high in reset only
xmp_env2_q env2 env2_store vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ a slice pair, the next latch and wire
xmn_env2_q env2 env2_store vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ a slice pair, the next latch and wire

xmp_env3_in env3_pull env2 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ two in series, writes the node within a short half-count
xmp_env3_open env3_store ck env3_pull vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ two in series, writes the node within a short half-count
xmn_env3_open env3_store ck_b env3_push vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ two in series
xmn_env3_in env3_push env2 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ two in series
xmp_env3_rst env3_store rst_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the node high in reset only
xmp_env3_q env3 env3_store vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ a slice pair, the next latch and wire
xmn_env3_q env3 env3_store vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ a slice pair, the next latch and wire

* ENVELOPE COMPLEMENTS
xmp_env0 env0_b env0 vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02 $ a slow edge reached the slice's enable latches half-way as they shut, and the first step lost its carrier
xmn_env0 env0_b env0 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xmp_env1 env1_b env1 vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02 $ as env0_b
xmn_env1 env1_b env1 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ as env0_b
xmp_env2 env2_b env2 vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02 $ as env0_b
xmn_env2 env2_b env2 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ as env0_b
xmp_env3 env3_b env3 vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02 $ as env0_b
xmn_env3 env3_b env3 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ as env0_b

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
cw_stop_match_b stop_match_b vss 1f $ estimated wire load
cw_start_hit start_hit vss 1f $ estimated wire load
.ends

