.subckt combiner pa pb pc lo lo_b vdd vss

* PHASE BUFFERS
xnia pa_b pa vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ phase load under 5 fF
xpia pa_b pa vdd vdd sky130_fd_pr__pfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98 $ phase load under 5 fF
xnja pa_buf pa_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fanout near 2
xpja pa_buf pa_b vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 nf=2 ad=0.6525 as=1.305 pd=0.58 ps=5.66 $ fanout near 2
xnka pa_low pa_buf vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ fanout near 2
xpka pa_low pa_buf vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ fanout near 2
xnib pb_b pb vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ phase load under 5 fF
xpib pb_b pb vdd vdd sky130_fd_pr__pfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98 $ phase load under 5 fF
xnjb pb_buf pb_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fanout near 2
xpjb pb_buf pb_b vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 nf=2 ad=0.6525 as=1.305 pd=0.58 ps=5.66 $ fanout near 2
xnkb pb_low pb_buf vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ fanout near 2
xpkb pb_low pb_buf vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ fanout near 2
xnic pc_b pc vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ phase load under 5 fF
xpic pc_b pc vdd vdd sky130_fd_pr__pfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98 $ phase load under 5 fF
xnjc pc_buf pc_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fanout near 2
xpjc pc_buf pc_b vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 nf=2 ad=0.6525 as=1.305 pd=0.58 ps=5.66 $ fanout near 2
xnkc pc_low pc_buf vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ fanout near 2
xpkc pc_low pc_buf vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ fanout near 2

* PAIR DETECTORS
* pair_xy_b falls while both phases of the pair are high and low_xy_b while
* both are low. Either path from a ring edge to the gate that it turns on has
* two rising inverters, a falling inverter and a falling NAND2, so the up and
* down edges of maj_b stay balanced as the pfet to nfet strength moves.
xnhab1 nh_ab pa_buf vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ stacked pair
xnhab2 pair_ab_b pb_buf nh_ab vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ stacked pair
xphab1 pair_ab_b pa_buf vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ fanout near 2
xphab2 pair_ab_b pb_buf vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ fanout near 2
xnhab high_ab pair_ab_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fanout near 2
xphab high_ab pair_ab_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fanout near 2
xnlab1 nl_ab pa_low vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ stacked pair
xnlab2 low_ab_b pb_low nl_ab vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ stacked pair
xplab1 low_ab_b pa_low vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ fanout near 2
xplab2 low_ab_b pb_low vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ fanout near 2
xnhbc1 nh_bc pb_buf vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ stacked pair
xnhbc2 pair_bc_b pc_buf nh_bc vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ stacked pair
xphbc1 pair_bc_b pb_buf vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ fanout near 2
xphbc2 pair_bc_b pc_buf vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ fanout near 2
xnhbc high_bc pair_bc_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fanout near 2
xphbc high_bc pair_bc_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fanout near 2
xnlbc1 nl_bc pb_low vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ stacked pair
xnlbc2 low_bc_b pc_low nl_bc vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ stacked pair
xplbc1 low_bc_b pb_low vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ fanout near 2
xplbc2 low_bc_b pc_low vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ fanout near 2
xnhca1 nh_ca pc_buf vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ stacked pair
xnhca2 pair_ca_b pa_buf nh_ca vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ stacked pair
xphca1 pair_ca_b pc_buf vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ fanout near 2
xphca2 pair_ca_b pa_buf vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ fanout near 2
xnhca high_ca pair_ca_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fanout near 2
xphca high_ca pair_ca_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fanout near 2
xnlca1 nl_ca pc_low vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ stacked pair
xnlca2 low_ca_b pa_low nl_ca vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ stacked pair
xplca1 low_ca_b pc_low vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ fanout near 2
xplca2 low_ca_b pa_low vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ fanout near 2

* MAJORITY
* Exactly one pair is high or low in every ring state, so one single device
* drives maj_b at a time and no stack sits in the carrier path.
xnmab maj_b high_ab vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fanout near 2
xpmab maj_b low_ab_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fanout near 2
xnmbc maj_b high_bc vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fanout near 2
xpmbc maj_b low_bc_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fanout near 2
xnmca maj_b high_ca vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fanout near 2
xpmca maj_b low_ca_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fanout near 2

* BUFFER TO THE SLICES
xnb1 lo_1 maj_b vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ fanout near 2
xpb1 lo_1 maj_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fanout near 2
xnb2 lo_2 lo_1 vss vss sky130_fd_pr__nfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ fanout near 2
xpb2 lo_2 lo_1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.6 l=0.15 nf=2 ad=0.667 as=1.334 pd=0.58 ps=5.76 $ fanout near 2
xnb3 lo_3 lo_2 vss vss sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98 $ fanout near 2
xpb3 lo_3 lo_2 vdd vdd sky130_fd_pr__pfet_01v8 w=7.3 l=0.15 nf=2 ad=1.058 as=2.117 pd=0.58 ps=8.46 $ fanout near 2
xnb4 lo_4 lo_3 vss vss sky130_fd_pr__nfet_01v8 w=4.3 l=0.15 nf=2 ad=0.6235 as=1.247 pd=0.58 ps=5.46 $ fanout near 2
xpb4 lo_4 lo_3 vdd vdd sky130_fd_pr__pfet_01v8 w=11.6 l=0.15 nf=4 ad=1.682 as=2.523 pd=1.16 ps=7.54 $ fanout near 2
xnb5 lo_5 lo_4 vss vss sky130_fd_pr__nfet_01v8 w=6.8 l=0.15 nf=2 ad=0.986 as=1.972 pd=0.58 ps=7.96 $ fanout near 2
xpb5 lo_5 lo_4 vdd vdd sky130_fd_pr__pfet_01v8 w=18.4 l=0.15 nf=4 ad=2.668 as=4.002 pd=1.16 ps=10.94 $ fanout near 2
xnb6 lo_6 lo_5 vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=2 ad=1.305 as=2.61 pd=0.58 ps=10.16 $ fanout near 2
xpb6 lo_6 lo_5 vdd vdd sky130_fd_pr__pfet_01v8 w=28.5 l=0.15 nf=4 ad=4.132 as=6.199 pd=1.16 ps=15.99 $ fanout near 2
xnb7 lo_b lo_6 vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=4 ad=2.03 as=3.045 pd=1.16 ps=8.74 $ four slices and the spine
xpb7 lo_b lo_6 vdd vdd sky130_fd_pr__pfet_01v8 w=34 l=0.15 nf=4 ad=4.93 as=7.395 pd=1.16 ps=18.74 $ four slices and the spine

* COMPLEMENT
xnlo lo lo_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ light load on lo_b
xplo lo lo_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 $ light load on lo_b

.ends
