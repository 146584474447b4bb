.subckt counter_stage ck rst en q q_b vdd vss
xbit toggle ck rst q q_b vdd vss tspc_dff

* ENABLE COMPLEMENT
xmp_en en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives one pass gate pair
xmn_en en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives one pass gate pair

* TOGGLE, Q XOR EN
* A pass-gate mux keeps the toggle path to one stage after the flop's q_b.
xmn_flip toggle en q_b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pass gate into the flop input
xmp_flip toggle en_b q_b vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ pass gate into the flop input
xmn_hold toggle en_b q vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pass gate into the flop input
xmp_hold toggle en q vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ pass gate into the flop input
.ends
