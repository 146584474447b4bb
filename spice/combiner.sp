.subckt combiner pa pb pc la lb lc vdd vss

* PHASE LINES
* Each ring phase is squared and buffered at the ring rate and carried to the four slices, which
* combine the edges themselves. The line is the inverse of its phase. Only the first inverter loads
* the ring, about 5 fF as the ring's code table was sized with.
xn1a pa_b pa vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ phase load about 5 fF
xp1a pa_b pa vdd vdd sky130_fd_pr__pfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98 $ phase load about 5 fF
xn2a pa_q pa_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fan-out near 4, the ring rate allows it
xp2a pa_q pa_b vdd vdd sky130_fd_pr__pfet_01v8 w=11 l=0.15 nf=2 ad=1.595 as=3.19 pd=0.58 ps=12.74 $ fan-out near 4, the ring rate allows it
xn3a la pa_q vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.74 $ line to four slices, about 200 fF
xp3a la pa_q vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.74 $ line to four slices, about 200 fF

xn1b pb_b pb vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ phase load about 5 fF
xp1b pb_b pb vdd vdd sky130_fd_pr__pfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98 $ phase load about 5 fF
xn2b pb_q pb_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fan-out near 4, the ring rate allows it
xp2b pb_q pb_b vdd vdd sky130_fd_pr__pfet_01v8 w=11 l=0.15 nf=2 ad=1.595 as=3.19 pd=0.58 ps=12.74 $ fan-out near 4, the ring rate allows it
xn3b lb pb_q vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.74 $ line to four slices, about 200 fF
xp3b lb pb_q vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.74 $ line to four slices, about 200 fF

xn1c pc_b pc vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ phase load about 5 fF
xp1c pc_b pc vdd vdd sky130_fd_pr__pfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98 $ phase load about 5 fF
xn2c pc_q pc_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fan-out near 4, the ring rate allows it
xp2c pc_q pc_b vdd vdd sky130_fd_pr__pfet_01v8 w=11 l=0.15 nf=2 ad=1.595 as=3.19 pd=0.58 ps=12.74 $ fan-out near 4, the ring rate allows it
xn3c lc pc_q vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.74 $ line to four slices, about 200 fF
xp3c lc pc_q vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.74 $ line to four slices, about 200 fF

.ends
