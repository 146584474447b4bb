.subckt delay_cell in out vr vdd vss c0 c1 c2 c3 c4 c5

* INVERTER
xmn out in vss vss sky130_fd_pr__nfet_01v8 w=5.2 l=0.15 nf=2 ad=0.754 as=1.508 pd=5.78 ps=11.56  $ code 0 delay within budget at both ss corners with the extracted wiring and bank residual
xmp out in vr vr sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16  $ rise and fall balanced between the two ss corners

* SEGMENT DECODE
xseg13_pa seg13_mid c4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum size, static decode
xseg13_pb seg13_b c5 seg13_mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum size, static decode
xseg13_na seg13_b c4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum size, static decode
xseg13_nb seg13_b c5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum size, static decode
xseg13_inv_p seg13 seg13_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum size, static decode
xseg13_inv_n seg13 seg13_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum size, static decode
xseg3_pa seg3_b c4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum size, static decode
xseg3_pb seg3_b c5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum size, static decode
xseg3_na seg3_b c4 seg3_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum size, static decode
xseg3_nb seg3_mid c5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum size, static decode
xseg3_inv_p seg3 seg3_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum size, static decode
xseg3_inv_n seg3 seg3_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum size, static decode

* BIT 0 DECODE
xupper0_pa upper0_b c0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum size, static decode
xupper0_pb upper0_b c5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum size, static decode
xupper0_na upper0_b c0 upper0_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum size, static decode
xupper0_nb upper0_mid c5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum size, static decode
xupper0_inv_p upper0 upper0_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum size, static decode
xupper0_inv_n upper0 upper0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum size, static decode
xtop0_pa top0_b c0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum size, static decode
xtop0_pb top0_b seg3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum size, static decode
xtop0_na top0_b c0 top0_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum size, static decode
xtop0_nb top0_mid seg3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum size, static decode
xtop0_inv_p top0 top0_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum size, static decode
xtop0_inv_n top0 top0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum size, static decode

* BIT 1 DECODE
xupper1_pa upper1_b c1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum size, static decode
xupper1_pb upper1_b c5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum size, static decode
xupper1_na upper1_b c1 upper1_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum size, static decode
xupper1_nb upper1_mid c5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum size, static decode
xupper1_inv_p upper1 upper1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum size, static decode
xupper1_inv_n upper1 upper1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum size, static decode
xtop1_pa top1_b c1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum size, static decode
xtop1_pb top1_b seg3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum size, static decode
xtop1_na top1_b c1 top1_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum size, static decode
xtop1_nb top1_mid seg3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum size, static decode
xtop1_inv_p top1 top1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum size, static decode
xtop1_inv_n top1 top1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum size, static decode

* BIT 2 DECODE
xupper2_pa upper2_b c2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum size, static decode
xupper2_pb upper2_b c5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum size, static decode
xupper2_na upper2_b c2 upper2_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum size, static decode
xupper2_nb upper2_mid c5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum size, static decode
xupper2_inv_p upper2 upper2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum size, static decode
xupper2_inv_n upper2 upper2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum size, static decode
xtop2_pa top2_b c2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum size, static decode
xtop2_pb top2_b seg3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum size, static decode
xtop2_na top2_b c2 top2_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum size, static decode
xtop2_nb top2_mid seg3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum size, static decode
xtop2_inv_p top2 top2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum size, static decode
xtop2_inv_n top2 top2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum size, static decode

* BIT 3 DECODE
xupper3_pa upper3_b c3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum size, static decode
xupper3_pb upper3_b c5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum size, static decode
xupper3_na upper3_b c3 upper3_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum size, static decode
xupper3_nb upper3_mid c5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum size, static decode
xupper3_inv_p upper3 upper3_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum size, static decode
xupper3_inv_n upper3 upper3_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum size, static decode
xtop3_pa top3_b c3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum size, static decode
xtop3_pb top3_b seg3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum size, static decode
xtop3_na top3_b c3 top3_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum size, static decode
xtop3_nb top3_mid seg3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum size, static decode
xtop3_inv_p top3 top3_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum size, static decode
xtop3_inv_n top3 top3_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum size, static decode

* BANK
* Each group of N units is one MIM instance with m = N, and mf = N scales its mismatch.
* Every group has a single switch, so no channel or junction is left exposed between
* series switches, and the off residual of a group follows its unit count.

* BIT 0, EVERY SEGMENT
xcap_all0 out bank_all0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1  $ 1 unit
xsw_all0 bank_all0 c0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum width

* BIT 0, SEGMENTS 2 AND 3
xcap_upper0 out bank_upper0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1  $ 1 unit
xsw_upper0 bank_upper0 upper0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum width

* BIT 0, SEGMENT 3
xcap_top0 out bank_top0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=2 mf=2  $ 2 units
xsw_top0 bank_top0 top0 vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48  $ 0.225 um a unit halves the junction left at code 0, on resistance still far under D

* BIT 1, EVERY SEGMENT
xcap_all1 out bank_all1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=2 mf=2  $ 2 units
xsw_all1 bank_all1 c1 vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48  $ 0.225 um a unit halves the junction left at code 0, on resistance still far under D

* BIT 1, SEGMENTS 2 AND 3
xcap_upper1 out bank_upper1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=2 mf=2  $ 2 units
xsw_upper1 bank_upper1 upper1 vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48  $ 0.225 um a unit halves the junction left at code 0, on resistance still far under D

* BIT 1, SEGMENT 3
xcap_top1 out bank_top1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=4 mf=4  $ 4 units
xsw_top1 bank_top1 top1 vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38  $ 0.225 um a unit halves the junction left at code 0, on resistance still far under D

* BIT 2, EVERY SEGMENT
xcap_all2 out bank_all2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=4 mf=4  $ 4 units
xsw_all2 bank_all2 c2 vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38  $ 0.225 um a unit halves the junction left at code 0, on resistance still far under D

* BIT 2, SEGMENTS 2 AND 3
xcap_upper2 out bank_upper2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=4 mf=4  $ 4 units
xsw_upper2 bank_upper2 upper2 vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38  $ 0.225 um a unit halves the junction left at code 0, on resistance still far under D

* BIT 2, SEGMENT 3
xcap_top2 out bank_top2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=8 mf=8  $ 8 units
xsw_top2 bank_top2 top2 vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 nf=2 ad=0.261 as=0.522 pd=2.38 ps=4.76  $ 0.225 um a unit halves the junction left at code 0, on resistance still far under D

* BIT 3, EVERY SEGMENT
xcap_all3 out bank_all3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=8 mf=8  $ 8 units
xsw_all3 bank_all3 c3 vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 nf=2 ad=0.261 as=0.522 pd=2.38 ps=4.76  $ 0.225 um a unit halves the junction left at code 0, on resistance still far under D

* BIT 3, SEGMENTS 2 AND 3
xcap_upper3 out bank_upper3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=8 mf=8  $ 8 units
xsw_upper3 bank_upper3 upper3 vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 nf=2 ad=0.261 as=0.522 pd=2.38 ps=4.76  $ 0.225 um a unit halves the junction left at code 0, on resistance still far under D

* BIT 3, SEGMENT 3
xcap_top3 out bank_top3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16 mf=16  $ 16 units
xsw_top3 bank_top3 top3 vss vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 nf=2 ad=0.522 as=1.044 pd=4.18 ps=8.36  $ 0.225 um a unit halves the junction left at code 0, on resistance still far under D

* BASE OF SEGMENTS 1 TO 3
xcap_base13 out bank_base13 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16 mf=16  $ 16 units
xsw_base13 bank_base13 seg13 vss vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 nf=2 ad=0.522 as=1.044 pd=4.18 ps=8.36  $ 0.225 um a unit halves the junction left at code 0, on resistance still far under D

* BASE OF SEGMENTS 2 AND 3
xcap_base23 out bank_base23 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16 mf=16  $ 16 units
xsw_base23 bank_base23 c5 vss vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 nf=2 ad=0.522 as=1.044 pd=4.18 ps=8.36  $ 0.225 um a unit halves the junction left at code 0, on resistance still far under D

* BASE OF SEGMENT 3
xcap_base3 out bank_base3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=32 mf=32  $ 32 units
xsw_base3 bank_base3 seg3 vss vss sky130_fd_pr__nfet_01v8 w=7.2 l=0.15 nf=4 ad=1.044 as=1.566 pd=8.36 ps=12.54  $ 0.225 um a unit halves the junction left at code 0, on resistance still far under D

.ends
