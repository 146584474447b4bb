.subckt combiner pa pb pc lo_b vdd vss

* PHASE INVERTERS
* The only load on the ring is one inverter a phase, 0.9 um nfet and 2.7 um pfet at 0.15 um, about 5 fF
* of gate, as the ring's code table was sized with. A second inverter squares the phase: the ring's
* own edges take 150 to 200 ps at ss and two of the three phases are moving at any time, so a majority
* of the raw phases swings only from 0.2 to 1.0 V.
xnia pa_b pa vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ phase load about 5 fF
xpia pa_b pa vdd vdd sky130_fd_pr__pfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98 $ phase load about 5 fF
xnsa pa_q pa_b vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ squares the phase, fan-out near 3
xpsa pa_q pa_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ squares the phase, fan-out near 3
xnua pa_s pa_q vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ squares the phase, fan-out near 3
xpua pa_s pa_q vdd vdd sky130_fd_pr__pfet_01v8 w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ squares the phase, fan-out near 3
xnib pb_b pb vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ phase load about 5 fF
xpib pb_b pb vdd vdd sky130_fd_pr__pfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98 $ phase load about 5 fF
xnsb pb_q pb_b vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ squares the phase, fan-out near 3
xpsb pb_q pb_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ squares the phase, fan-out near 3
xnub pb_s pb_q vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ squares the phase, fan-out near 3
xpub pb_s pb_q vdd vdd sky130_fd_pr__pfet_01v8 w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ squares the phase, fan-out near 3
xnic pc_b pc vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ phase load about 5 fF
xpic pc_b pc vdd vdd sky130_fd_pr__pfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98 $ phase load about 5 fF
xnsc pc_q pc_b vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ squares the phase, fan-out near 3
xpsc pc_q pc_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ squares the phase, fan-out near 3
xnuc pc_s pc_q vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ squares the phase, fan-out near 3
xpuc pc_s pc_q vdd vdd sky130_fd_pr__pfet_01v8 w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ squares the phase, fan-out near 3

* STATIC MAJORITY
* maj = NAND3(NAND2(a, b), NAND2(b, c), NAND2(c, a)) of the squared phases, the majority of the three.
* Both levels are static complementary CMOS gates: the ring edge that turns a pull-down on turns the
* matching pull-up off, and no two separately driven devices fight on any node. The NAND2s run
* cyclically (a over b, b over c, c over a), so every phase drives one top and one bottom device, and
* each rising carrier edge is switched by a top device. A majority of three series pairs on one node
* (AOI222) carried the drains of six stacked pairs and rose in over 100 ps at ss_85C_1v62.
xnab pr_ab_b pa_s nab vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ series pair, top switches the rising edge
xnab2 nab pb_s vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ series pair
xpab pr_ab_b pa_s vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ fan-out near 3
xpab2 pr_ab_b pb_s vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ fan-out near 3
xnbc pr_bc_b pb_s nbc vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ series pair, top switches the rising edge
xnbc2 nbc pc_s vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ series pair
xpbc pr_bc_b pb_s vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ fan-out near 3
xpbc2 pr_bc_b pc_s vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ fan-out near 3
xnca pr_ca_b pc_s nca vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ series pair, top switches the rising edge
xnca2 nca pa_s vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ series pair
xpca pr_ca_b pc_s vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ fan-out near 3
xpca2 pr_ca_b pa_s vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ fan-out near 3
xpmaj_ab maj pr_ab_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ one pfet a pair
xpmaj_bc maj pr_bc_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ one pfet a pair
xpmaj_ca maj pr_ca_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ one pfet a pair
* The three-high pull-down is three stacks in rotated order, so every pair's output sits once
* at the top, once in the middle and once at the bottom, and the three carrier cycles of a ring
* period see the same network and the same inner nodes.
xnmaj0t maj pr_ab_b nmaj01 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ rotated stack of three
xnmaj0m nmaj01 pr_bc_b nmaj02 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ rotated stack of three
xnmaj0b nmaj02 pr_ca_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ rotated stack of three
xnmaj1t maj pr_bc_b nmaj11 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ rotated stack of three
xnmaj1m nmaj11 pr_ca_b nmaj12 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ rotated stack of three
xnmaj1b nmaj12 pr_ab_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ rotated stack of three
xnmaj2t maj pr_ca_b nmaj21 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ rotated stack of three
xnmaj2m nmaj21 pr_ab_b nmaj22 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ rotated stack of three
xnmaj2b nmaj22 pr_bc_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ rotated stack of three

* TAPER TO THE SLICES
* Inverters at a fan-out near 2 and a P/N ratio near 2.3, to lo_b on four slices and the spine. At
* ss_85C_1v62 a chain at a fan-out of 3 loses a 4.5 GHz carrier within four stages, and a ratio of 3.2
* loses it even at a fan-out of 2.
xnt1 car1 maj vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fan-out near 2
xpt1 car1 maj vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ fan-out near 2
xnt2 car2 car1 vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ fan-out near 2
xpt2 car2 car1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ fan-out near 2
xnt3 car3 car2 vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ fan-out near 2
xpt3 car3 car2 vdd vdd sky130_fd_pr__pfet_01v8 w=5.9 l=0.15 ad=1.711 as=1.711 pd=12.38 ps=12.38 $ fan-out near 2
xnt4 car4 car3 vss vss sky130_fd_pr__nfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ fan-out near 2
xpt4 car4 car3 vdd vdd sky130_fd_pr__pfet_01v8 w=9.5 l=0.15 nf=2 ad=1.3775 as=2.755 pd=0.58 ps=10.66 $ fan-out near 2
xnt5 car5 car4 vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=0.15 ad=1.566 as=1.566 pd=11.38 ps=11.38 $ fan-out near 2
xpt5 car5 car4 vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 nf=4 ad=2.175 as=3.2625 pd=1.16 ps=9.24 $ fan-out near 2
xnt6 lo_b car5 vss vss sky130_fd_pr__nfet_01v8 w=8.6 l=0.15 nf=2 ad=1.247 as=2.494 pd=0.58 ps=9.76 $ four slices and the spine
xpt6 lo_b car5 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=1.16 ps=13.74 $ four slices and the spine

.ends
