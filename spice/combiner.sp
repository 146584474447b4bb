.subckt combiner pa pb pc la lb lc vdd vss

* PHASE LINES
* Each ring phase is squared and buffered at the ring rate and carried to the four slices, which
* combine the edges themselves. The line is the inverse of its phase. Only the first inverter loads
* the ring, about 5 fF as the ring's code table was sized with.
xn1a pa_b pa vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ phase load about 5 fF
xp1a pa_b pa vdd vdd sky130_fd_pr__pfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98 $ phase load about 5 fF
xn2a pa_q pa_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fan-out near 4, the ring rate allows it
xp2a pa_q pa_b vdd vdd sky130_fd_pr__pfet_01v8 w=11 l=0.15 nf=2 ad=1.595 as=3.19 pd=0.58 ps=12.74 $ fan-out near 4, the ring rate allows it
xn3a la pa_q vss vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=3 ad=3.48 as=3.48 pd=7.45 ps=7.45 $ 1.5 times the first cut, so the line's rise trails its fall by 10 ps, not 25, at ss_m20C_1v62
xp3a la pa_q vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=6 ad=6.96 as=9.28 pd=1.74 ps=18.9 $ 1.5 times the first cut, so the line's rise trails its fall by 10 ps, not 25, at ss_m20C_1v62

xn1b pb_b pb vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ phase load about 5 fF
xp1b pb_b pb vdd vdd sky130_fd_pr__pfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98 $ phase load about 5 fF
xn2b pb_q pb_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fan-out near 4, the ring rate allows it
xp2b pb_q pb_b vdd vdd sky130_fd_pr__pfet_01v8 w=11 l=0.15 nf=2 ad=1.595 as=3.19 pd=0.58 ps=12.74 $ fan-out near 4, the ring rate allows it
xn3b lb pb_q vss vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=3 ad=3.48 as=3.48 pd=7.45 ps=7.45 $ 1.5 times the first cut, so the line's rise trails its fall by 10 ps, not 25, at ss_m20C_1v62
xp3b lb pb_q vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=6 ad=6.96 as=9.28 pd=1.74 ps=18.9 $ 1.5 times the first cut, so the line's rise trails its fall by 10 ps, not 25, at ss_m20C_1v62

xn1c pc_b pc vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ phase load about 5 fF
xp1c pc_b pc vdd vdd sky130_fd_pr__pfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98 $ phase load about 5 fF
xn2c pc_q pc_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fan-out near 4, the ring rate allows it
xp2c pc_q pc_b vdd vdd sky130_fd_pr__pfet_01v8 w=11 l=0.15 nf=2 ad=1.595 as=3.19 pd=0.58 ps=12.74 $ fan-out near 4, the ring rate allows it
xn3c lc pc_q vss vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=3 ad=3.48 as=3.48 pd=7.45 ps=7.45 $ 1.5 times the first cut, so the line's rise trails its fall by 10 ps, not 25, at ss_m20C_1v62
xp3c lc pc_q vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=6 ad=6.96 as=9.28 pd=1.74 ps=18.9 $ 1.5 times the first cut, so the line's rise trails its fall by 10 ps, not 25, at ss_m20C_1v62

.ends
