.subckt ludpulse_tx vdd vss out trig tx_en pd prebias code0 code1 code2 code3 code4 code5
+ start0 start1 start2 start3 stop0 stop1 stop2 stop3

* CONTROL
xctl trig tx_en pd prebias done run run_b rst oe oe_b vdd vss pulse_ctl

* GATED RING AND PHASE BUFFERS
xring run run_b code0 code1 code2 code3 code4 code5 pa pb pc vdd vss ring
xclock pa ck ck_b vdd vss clock_buffer
xdummy_b pb vdd vss phase_load
xdummy_c pc vdd vss phase_load

* COUNTER AND ENVELOPE
xcount ck rst q0 q1 q2 q3 q0_b q1_b q2_b q3_b vdd vss counter
xenv ck ck_b rst q0 q1 q2 q3 q0_b q1_b q2_b q3_b start0 start1 start2 start3 stop0 stop1 stop2 stop3
+ env0 env1 env2 env3 env0_b env1_b env2_b env3_b done vdd vss envelope

* SUM BLOCK
xsum pa pb pc env0 env1 env2 env3 env0_b env1_b env2_b env3_b oe oe_b out vdd vss sum_block

* ESTIMATED WIRE LOADS
cw_ck ck vss 8f        $ estimated wire load, clock spine over counter and envelope
cw_ck_b ck_b vss 4f    $ estimated wire load
cw_rst rst vss 8f      $ estimated wire load
cw_run run vss 3f      $ estimated wire load
cw_run_b run_b vss 5f  $ estimated wire load, head switch and pull-downs
cw_oe oe vss 4f        $ estimated wire load
cw_oe_b oe_b vss 4f    $ estimated wire load
cw_env0 env0 vss 6f    $ estimated wire load, envelope bus to the slices
cw_env1 env1 vss 6f    $ estimated wire load
cw_env2 env2 vss 6f    $ estimated wire load
cw_env3 env3 vss 6f    $ estimated wire load
cw_env0_b env0_b vss 6f  $ estimated wire load
cw_env1_b env1_b vss 6f  $ estimated wire load
cw_env2_b env2_b vss 6f  $ estimated wire load
cw_env3_b env3_b vss 6f  $ estimated wire load
cw_done done vss 2f    $ estimated wire load

* DECOUPLING
* 240 pF of nfet gate capacitance, 160 fF each. Three quarters of it sits behind 2 ohms, which
* damps the resonance with 1 nH of bond wire to Q near 1 at about 0.36 GHz.
xdecap_bare vss vdd vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 m=380 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ 60 pF undamped
xdecap_damped vss vdd_damped vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 m=1140 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ 180 pF damped
xdamping vdd vdd_damped sky130_fd_pr__res_generic_po w=48 l=2   $ 2 ohms, near the 1 nH and 240 pF characteristic impedance

.ends ludpulse_tx
