.subckt ring run run_b c0 c1 c2 c3 c4 c5 pa pb pc vdd vss

* DELAY CELLS
xa pc pa vr vdd vss c0 c1 c2 c3 c4 c5 delay_cell
xb pa pb vr vdd vss c0 c1 c2 c3 c4 c5 delay_cell
xc pb pc vr vdd vss c0 c1 c2 c3 c4 c5 delay_cell

* HEAD SWITCH
xhead vr run_b vdd vdd sky130_fd_pr__pfet_01v8 w=190 l=0.15 nf=38 ad=27.55 as=29.0 pd=201.0 ps=211.6  $ under 2% mean drop on vr at code 0, and a wider head slows the precharge on run_b

* PHASE HOLDS
xhold_a pa hold vss vss sky130_fd_pr__nfet_01v8 w=14.4 l=0.15 nf=4 ad=2.088 as=3.132 pd=15.56 ps=23.34 $ holds pa low against the larger cell A until the precharge ends
xhold_b pb run_b vss vss sky130_fd_pr__nfet_01v8 w=14.4 l=0.15 nf=4 ad=2.088 as=3.132 pd=15.56 ps=23.34 $ same as xhold_a for equal phase loads
xhold_c pc run_b vss vss sky130_fd_pr__nfet_01v8 w=14.4 l=0.15 nf=4 ad=2.088 as=3.132 pd=15.56 ps=23.34 $ same as xhold_a for equal phase loads

* PRECHARGE DELAY
xd1p hold_b run_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ weak pull-up into a MIM load sets the precharge delay
xd1n hold_b run_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ only resets hold_b between pulses
xd1c hold_b vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=3 mf=3  $ MIM load tracks the bank over the cap corners
xd2p hold hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ turns xhold_a on soon after run_b rises
xd2n hold hold_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ releases xhold_a when hold_b crosses

.ends
