.subckt combiner pa pb pc lo_b vdd vss

* PHASE INVERTERS
* The only load on the ring is one inverter a phase, 0.9 um nfet and 2.7 um pfet at 0.15 um, about 5 fF
* of gate, as the ring's code table was sized with. Two more inverters square the phase: the ring's
* own edges take 150 to 200 ps at ss and two of the three phases are moving at any time, so a
* majority of the raw phases swings only from 0.2 to 1.0 V.
xnia pa_b pa vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ phase load about 5 fF
xpia pa_b pa vdd vdd sky130_fd_pr__pfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98 $ phase load about 5 fF
xnsa pa_q pa_b vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ squares the phase, fan-out near 1
xpsa pa_q pa_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ squares the phase, fan-out near 1
xnua pa_s pa_q vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ squares the phase, fan-out near 2
xpua pa_s pa_q vdd vdd sky130_fd_pr__pfet_01v8 w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ squares the phase, fan-out near 2
xnib pb_b pb vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ phase load about 5 fF
xpib pb_b pb vdd vdd sky130_fd_pr__pfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98 $ phase load about 5 fF
xnsb pb_q pb_b vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ squares the phase, fan-out near 1
xpsb pb_q pb_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ squares the phase, fan-out near 1
xnub pb_s pb_q vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ squares the phase, fan-out near 2
xpub pb_s pb_q vdd vdd sky130_fd_pr__pfet_01v8 w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ squares the phase, fan-out near 2
xnic pc_b pc vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ phase load about 5 fF
xpic pc_b pc vdd vdd sky130_fd_pr__pfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98 $ phase load about 5 fF
xnsc pc_q pc_b vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ squares the phase, fan-out near 1
xpsc pc_q pc_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ squares the phase, fan-out near 1
xnuc pc_s pc_q vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ squares the phase, fan-out near 2
xpuc pc_s pc_q vdd vdd sky130_fd_pr__pfet_01v8 w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ squares the phase, fan-out near 2

* STATIC MAJORITY
* maj = NAND3(NAND2(a, b), NAND2(b, c), NAND2(c, a)) of the squared phases, the majority of the three.
* Both levels are static complementary CMOS gates: the ring edge that turns a pull-down on turns the
* matching pull-up off, and no two separately driven devices fight on any node. The NAND2s run
* cyclically (a over b, b over c, c over a), so every phase drives one top and one bottom device and
* each rising carrier edge is switched by a top device. A single majority gate of three series pairs
* (AOI222) carried the drains of six stacked pairs and never swung beyond 1.3 V at ss_85C_1v62.
xnab pr_ab_b pa_s nab vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ series pair, top switches the rising edge
xnab2 nab pb_s vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ series pair
xpab pr_ab_b pa_s vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ fan-out near 2
xpab2 pr_ab_b pb_s vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ fan-out near 2
xnbc pr_bc_b pb_s nbc vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ series pair, top switches the rising edge
xnbc2 nbc pc_s vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ series pair
xpbc pr_bc_b pb_s vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ fan-out near 2
xpbc2 pr_bc_b pc_s vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ fan-out near 2
xnca pr_ca_b pc_s nca vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ series pair, top switches the rising edge
xnca2 nca pa_s vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ series pair
xpca pr_ca_b pc_s vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ fan-out near 2
xpca2 pr_ca_b pa_s vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ fan-out near 2
xpmaj_ab maj pr_ab_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ one pfet a pair
xpmaj_bc maj pr_bc_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ one pfet a pair
xpmaj_ca maj pr_ca_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ one pfet a pair
* The three-high pull-down is three stacks in rotated order, so every pair's output sits once at
* the top, once in the middle and once at the bottom, and the three carrier cycles of a ring period
* see the same network. With one stack the half-cycles of a ring period ranged from 77 to 141 ps.
xnmaj0t maj pr_ab_b nmaj01 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ rotated stack of three
xnmaj0m nmaj01 pr_bc_b nmaj02 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ rotated stack of three
xnmaj0b nmaj02 pr_ca_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ rotated stack of three
xnmaj1t maj pr_bc_b nmaj11 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ rotated stack of three
xnmaj1m nmaj11 pr_ca_b nmaj12 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ rotated stack of three
xnmaj1b nmaj12 pr_ab_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ rotated stack of three
xnmaj2t maj pr_ca_b nmaj21 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ rotated stack of three
xnmaj2m nmaj21 pr_ab_b nmaj22 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ rotated stack of three
xnmaj2b nmaj22 pr_bc_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ rotated stack of three

* TAPER
* Six inverters at a fan-out near 1.6 and a P/N ratio of 2.45 carry maj to lo_b on four slices. At
* ss_85C_1v62 and ss_m20C_1v62 a chain at a fan-out of 3 lost the 4.5 GHz carrier within four stages,
* and at a fan-out of 2 it lost 3 to 5 points of duty every two stages, in opposite directions at the
* two corners whatever its P/N ratio.
xnt1 t1 maj vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ fan-out near 1.6
xpt1 t1 maj vdd vdd sky130_fd_pr__pfet_01v8 w=2.695 l=0.15 ad=0.7816 as=0.7816 pd=5.97 ps=5.97 $ fan-out near 1.6
xnt2 t2 t1 vss vss sky130_fd_pr__nfet_01v8 w=1.76 l=0.15 ad=0.5104 as=0.5104 pd=4.1 ps=4.1 $ fan-out near 1.6
xpt2 t2 t1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.312 l=0.15 ad=1.2505 as=1.2505 pd=9.204 ps=9.204 $ fan-out near 1.6
xnt3 t3 t2 vss vss sky130_fd_pr__nfet_01v8 w=2.816 l=0.15 ad=0.8166 as=0.8166 pd=6.212 ps=6.212 $ fan-out near 1.6
xpt3 t3 t2 vdd vdd sky130_fd_pr__pfet_01v8 w=6.899 l=0.15 nf=2 ad=1.0004 as=2.0008 pd=0.58 ps=8.059 $ fan-out near 1.6
xnt4 t4 t3 vss vss sky130_fd_pr__nfet_01v8 w=4.506 l=0.15 ad=1.3066 as=1.3066 pd=9.591 ps=9.591 $ fan-out near 1.6
xpt4 t4 t3 vdd vdd sky130_fd_pr__pfet_01v8 w=11.039 l=0.15 nf=2 ad=1.6006 as=3.2012 pd=0.58 ps=12.199 $ fan-out near 1.6
xnt5 t5 t4 vss vss sky130_fd_pr__nfet_01v8 w=7.209 l=0.15 nf=2 ad=1.0453 as=2.0906 pd=0.58 ps=8.369 $ fan-out near 1.6
xpt5 t5 t4 vdd vdd sky130_fd_pr__pfet_01v8 w=17.662 l=0.15 nf=4 ad=2.561 as=3.8415 pd=1.16 ps=10.571 $ fan-out near 1.6
xnt6 lo_b t5 vss vss sky130_fd_pr__nfet_01v8 w=11.534 l=0.15 nf=2 ad=1.6725 as=3.345 pd=0.58 ps=12.694 $ four slices and the spine
xpt6 lo_b t5 vdd vdd sky130_fd_pr__pfet_01v8 w=28.259 l=0.15 nf=4 ad=4.0976 as=6.1464 pd=1.16 ps=15.87 $ four slices and the spine

.ends
