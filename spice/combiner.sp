.subckt combiner pa pb pc lo lo_b vdd vss

* PHASE INPUTS
xnia pa_b pa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ phase load near 2.5 fF
xpia pa_b pa vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ phase load near 2.5 fF
xnja pa_buf pa_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fanout near 3
xpja pa_buf pa_b vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ fanout near 3
xnib pb_b pb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ phase load near 2.5 fF
xpib pb_b pb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ phase load near 2.5 fF
xnjb pb_buf pb_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fanout near 3
xpjb pb_buf pb_b vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ fanout near 3
xnic pc_b pc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ phase load near 2.5 fF
xpic pc_b pc vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ phase load near 2.5 fF
xnjc pc_buf pc_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fanout near 3
xpjc pc_buf pc_b vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ fanout near 3

* MIRROR MAJORITY
* Each pair has its phases in rotation, so every edge of maj_b starts at the
* supply-side device of one pair and the six edges see the same gate.
xnmab1 nm_ab pa_buf vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fanout near 3 from the phase buffer
xnmab2 maj_b pb_buf nm_ab vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fanout near 3 from the phase buffer
xpmab1 pm_ab pa_buf vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ fanout near 3 from the phase buffer
xpmab2 maj_b pb_buf pm_ab vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ fanout near 3 from the phase buffer
xnmbc1 nm_bc pb_buf vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fanout near 3 from the phase buffer
xnmbc2 maj_b pc_buf nm_bc vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fanout near 3 from the phase buffer
xpmbc1 pm_bc pb_buf vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ fanout near 3 from the phase buffer
xpmbc2 maj_b pc_buf pm_bc vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ fanout near 3 from the phase buffer
xnmca1 nm_ca pc_buf vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fanout near 3 from the phase buffer
xnmca2 maj_b pa_buf nm_ca vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fanout near 3 from the phase buffer
xpmca1 pm_ca pc_buf vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ fanout near 3 from the phase buffer
xpmca2 maj_b pa_buf pm_ca vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ fanout near 3 from the phase buffer

* BUFFER TO THE SLICES
xnb1 lo_1 maj_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fanout near 2.5
xpb1 lo_1 maj_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ fanout near 2.5
xnb2 lo_2 lo_1 vss vss sky130_fd_pr__nfet_01v8 w=0.93 l=0.15 ad=0.2697 as=0.2697 pd=2.44 ps=2.44 $ fanout near 2.5
xpb2 lo_2 lo_1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.77 l=0.15 ad=0.8033 as=0.8033 pd=6.12 ps=6.12 $ fanout near 2.5
xnb3 lo_3 lo_2 vss vss sky130_fd_pr__nfet_01v8 w=2.02 l=0.15 ad=0.5858 as=0.5858 pd=4.62 ps=4.62 $ fanout near 2.5
xpb3 lo_3 lo_2 vdd vdd sky130_fd_pr__pfet_01v8 w=6.08 l=0.15 nf=2 ad=0.8816 as=1.763 pd=0.58 ps=7.24 $ fanout near 2.5
xnb4 lo_b lo_3 vss vss sky130_fd_pr__nfet_01v8 w=3.43 l=0.15 ad=0.9947 as=0.9947 pd=7.44 ps=7.44 $ eight slice inputs and the spine
xpb4 lo_b lo_3 vdd vdd sky130_fd_pr__pfet_01v8 w=20.57 l=0.15 nf=4 ad=2.983 as=4.474 pd=1.16 ps=12.03 $ eight slice inputs and the spine

* COMPLEMENT
xnlo lo lo_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ light load on lo_b
xplo lo lo_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ light load on lo_b

.ends
