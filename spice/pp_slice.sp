.subckt pp_slice la lb lc env env_b out vdd vss

* The ring steps through the states (pa pb pc) 100, 101, 001, 011, 010, 110, one phase edge a state, so
* the carrier is high in 101, 011 and 110, the states with two phases high. Each of those states is a
* window of its own pfet driver, pulled down by a NAND3 of the two phases and its enable. Each low
* state is a window of its own nfet driver, through a NAND3 of the two lines and an inverter. Every
* driver edge is one line edge through two gates, and a D-wide window passes only those two gates.

* Any difference between the charge that the pfet drivers give and the nfet drivers take in a carrier
* period moves the load's mean for the length of the envelope, a baseband pulse beside the carrier. A
* pfet driver's gate comes straight from its NAND3, so its edges are slower than an nfet driver's and
* it gives less charge in its window. The pfet drivers are therefore 3.5 times the nfet drivers and
* their window stacks 16 um. The balance still moves with the corner, most at ss.

* TRUE PHASES
xnta ta la vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two window NAND3s and two hold gates
xpta ta la vdd vdd sky130_fd_pr__pfet_01v8 w=11 l=0.15 nf=2 ad=1.595 as=3.19 pd=0.58 ps=12.16 $ two window NAND3s and two hold gates
xntb tb lb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two window NAND3s and two hold gates
xptb tb lb vdd vdd sky130_fd_pr__pfet_01v8 w=11 l=0.15 nf=2 ad=1.595 as=3.19 pd=0.58 ps=12.16 $ two window NAND3s and two hold gates
xntc tc lc vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two window NAND3s and two hold gates
xptc tc lc vdd vdd sky130_fd_pr__pfet_01v8 w=11 l=0.15 nf=2 ad=1.595 as=3.19 pd=0.58 ps=12.16 $ two window NAND3s and two hold gates

* ENVELOPE
xnen en_in env_b vss vss sky130_fd_pr__nfet_01v8 w=3.75 l=0.15 ad=1.0875 as=1.0875 pd=8.08 ps=8.08 $ six enable latches on 37 fF of wiring
xpen en_in env_b vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=0.58 ps=11.16 $ six enable latches on 37 fF of wiring

* WINDOW PCA, STATE 101
* The enable latch is shut through the window and the state before it, so an envelope edge
* settles a whole half-cycle before the window it opens or closes. It is a pass gate into a small
* inverter, which holds its charge for two states at most, and two inverters drive the NAND3's
* enable. A pass gate straight into the NAND3 charged it over several windows at ss and cut runts.
* With the ring at rest every latch is open.
xnh1_pca hold_b_pca ta h_pca vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ shut while pa high, pb low (100 and 101)
xnh2_pca h_pca lb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ shut while pa high, pb low (100 and 101)
xph1_pca hold_b_pca ta vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ shut while pa high, pb low (100 and 101)
xph2_pca hold_b_pca lb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ shut while pa high, pb low (100 and 101)
xnhi_pca hold_pca hold_b_pca vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ latch clock
xphi_pca hold_pca hold_b_pca vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ latch clock
xnl_pca store_pca hold_b_pca en_in vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ enable latch
xpl_pca store_pca hold_pca en_in vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ enable latch
xns_pca store_b_pca store_pca vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small storage node
xps_pca store_b_pca store_pca vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small storage node
xne_pca en_pca store_b_pca vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ NAND3 enable within the state before the window
xpe_pca en_pca store_b_pca vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ NAND3 enable within the state before the window
xnw1_pca gate_pca ta w1_pca vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=0.58 ps=17.16 $ pa falls, shuts the window
xnw2_pca w1_pca tc w2_pca vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=0.58 ps=17.16 $ pc rises, opens the window one device down, for a later turn-on
xnw3_pca w2_pca en_pca vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=0.58 ps=17.16 $ enable, settled a half-cycle ahead
xpw1_pca gate_pca tc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ opening phase, only holds the gate before the window
xpw2_pca gate_pca ta vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=0.58 ps=11.16 $ pa falls, shuts the window
xpw3_pca gate_pca en_pca vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ holds the driver off while disabled
xdrv_pca out gate_pca vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=0.15 nf=7 ad=4.64 as=4.64 pd=9.16 ps=9.16 $ matched in charge to the nfet driver

* WINDOW NAB, STATE 001
xnh1_nab hold_b_nab tc h_nab vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ shut while pc high, pb low (101 and 001)
xnh2_nab h_nab lb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ shut while pc high, pb low (101 and 001)
xph1_nab hold_b_nab tc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ shut while pc high, pb low (101 and 001)
xph2_nab hold_b_nab lb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ shut while pc high, pb low (101 and 001)
xnhi_nab hold_nab hold_b_nab vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ latch clock
xphi_nab hold_nab hold_b_nab vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ latch clock
xnl_nab store_nab hold_b_nab en_in vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ enable latch
xpl_nab store_nab hold_nab en_in vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ enable latch
xns_nab store_b_nab store_nab vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small storage node
xps_nab store_b_nab store_nab vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small storage node
xne_nab en_nab store_b_nab vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ NAND3 enable within the state before the window
xpe_nab en_nab store_b_nab vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ NAND3 enable within the state before the window
xnw1_nab win_nab lb w1_nab vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pb rises, shuts the window
xnw2_nab w1_nab la w2_nab vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pa falls, opens the window one device down, for a later turn-on
xnw3_nab w2_nab en_nab vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ enable, settled a half-cycle ahead
xpw1_nab win_nab la vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ opening phase, only holds the gate before the window
xpw2_nab win_nab lb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ pb rises, shuts the window
xpw3_nab win_nab en_nab vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ holds the driver off while disabled
xni_nab gate_nab win_nab vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ nfet driver gate
xpi_nab gate_nab win_nab vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=0.58 ps=11.16 $ nfet driver gate
xdrv_nab out gate_nab vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ a quarter of the swing

* WINDOW PBC, STATE 011
xnh1_pbc hold_b_pbc tc h_pbc vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ shut while pc high, pa low (001 and 011)
xnh2_pbc h_pbc la vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ shut while pc high, pa low (001 and 011)
xph1_pbc hold_b_pbc tc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ shut while pc high, pa low (001 and 011)
xph2_pbc hold_b_pbc la vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ shut while pc high, pa low (001 and 011)
xnhi_pbc hold_pbc hold_b_pbc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ latch clock
xphi_pbc hold_pbc hold_b_pbc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ latch clock
xnl_pbc store_pbc hold_b_pbc en_in vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ enable latch
xpl_pbc store_pbc hold_pbc en_in vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ enable latch
xns_pbc store_b_pbc store_pbc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small storage node
xps_pbc store_b_pbc store_pbc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small storage node
xne_pbc en_pbc store_b_pbc vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ NAND3 enable within the state before the window
xpe_pbc en_pbc store_b_pbc vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ NAND3 enable within the state before the window
xnw1_pbc gate_pbc tc w1_pbc vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=0.58 ps=17.16 $ pc falls, shuts the window
xnw2_pbc w1_pbc tb w2_pbc vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=0.58 ps=17.16 $ pb rises, opens the window one device down, for a later turn-on
xnw3_pbc w2_pbc en_pbc vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=0.58 ps=17.16 $ enable, settled a half-cycle ahead
xpw1_pbc gate_pbc tb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ opening phase, only holds the gate before the window
xpw2_pbc gate_pbc tc vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=0.58 ps=11.16 $ pc falls, shuts the window
xpw3_pbc gate_pbc en_pbc vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ holds the driver off while disabled
xdrv_pbc out gate_pbc vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=0.15 nf=7 ad=4.64 as=4.64 pd=9.16 ps=9.16 $ matched in charge to the nfet driver

* WINDOW NAC, STATE 010
xnh1_nac hold_b_nac tb h_nac vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ shut while pb high, pa low (011 and 010)
xnh2_nac h_nac la vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ shut while pb high, pa low (011 and 010)
xph1_nac hold_b_nac tb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ shut while pb high, pa low (011 and 010)
xph2_nac hold_b_nac la vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ shut while pb high, pa low (011 and 010)
xnhi_nac hold_nac hold_b_nac vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ latch clock
xphi_nac hold_nac hold_b_nac vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ latch clock
xnl_nac store_nac hold_b_nac en_in vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ enable latch
xpl_nac store_nac hold_nac en_in vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ enable latch
xns_nac store_b_nac store_nac vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small storage node
xps_nac store_b_nac store_nac vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small storage node
xne_nac en_nac store_b_nac vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ NAND3 enable within the state before the window
xpe_nac en_nac store_b_nac vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ NAND3 enable within the state before the window
xnw1_nac win_nac la w1_nac vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pa rises, shuts the window
xnw2_nac w1_nac lc w2_nac vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pc falls, opens the window one device down, for a later turn-on
xnw3_nac w2_nac en_nac vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ enable, settled a half-cycle ahead
xpw1_nac win_nac lc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ opening phase, only holds the gate before the window
xpw2_nac win_nac la vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ pa rises, shuts the window
xpw3_nac win_nac en_nac vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ holds the driver off while disabled
xni_nac gate_nac win_nac vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ nfet driver gate
xpi_nac gate_nac win_nac vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=0.58 ps=11.16 $ nfet driver gate
xdrv_nac out gate_nac vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ a quarter of the swing

* WINDOW PAB, STATE 110
xnh1_pab hold_b_pab tb h_pab vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ shut while pb high, pc low (010 and 110)
xnh2_pab h_pab lc vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ shut while pb high, pc low (010 and 110)
xph1_pab hold_b_pab tb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ shut while pb high, pc low (010 and 110)
xph2_pab hold_b_pab lc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ shut while pb high, pc low (010 and 110)
xnhi_pab hold_pab hold_b_pab vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ latch clock
xphi_pab hold_pab hold_b_pab vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ latch clock
xnl_pab store_pab hold_b_pab en_in vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ enable latch
xpl_pab store_pab hold_pab en_in vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ enable latch
xns_pab store_b_pab store_pab vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small storage node
xps_pab store_b_pab store_pab vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small storage node
xne_pab en_pab store_b_pab vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ NAND3 enable within the state before the window
xpe_pab en_pab store_b_pab vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ NAND3 enable within the state before the window
xnw1_pab gate_pab tb w1_pab vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=0.58 ps=17.16 $ pb falls, shuts the window
xnw2_pab w1_pab ta w2_pab vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=0.58 ps=17.16 $ pa rises, opens the window one device down, for a later turn-on
xnw3_pab w2_pab en_pab vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=0.58 ps=17.16 $ enable, settled a half-cycle ahead
xpw1_pab gate_pab ta vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ opening phase, only holds the gate before the window
xpw2_pab gate_pab tb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=0.58 ps=11.16 $ pb falls, shuts the window
xpw3_pab gate_pab en_pab vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ holds the driver off while disabled
xdrv_pab out gate_pab vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=0.15 nf=7 ad=4.64 as=4.64 pd=9.16 ps=9.16 $ matched in charge to the nfet driver

* WINDOW NBC, STATE 100
xnh1_nbc hold_b_nbc ta h_nbc vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ shut while pa high, pc low (110 and 100)
xnh2_nbc h_nbc lc vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ shut while pa high, pc low (110 and 100)
xph1_nbc hold_b_nbc ta vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ shut while pa high, pc low (110 and 100)
xph2_nbc hold_b_nbc lc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ shut while pa high, pc low (110 and 100)
xnhi_nbc hold_nbc hold_b_nbc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ latch clock
xphi_nbc hold_nbc hold_b_nbc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ latch clock
xnl_nbc store_nbc hold_b_nbc en_in vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ enable latch
xpl_nbc store_nbc hold_nbc en_in vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ enable latch
xns_nbc store_b_nbc store_nbc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small storage node
xps_nbc store_b_nbc store_nbc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small storage node
xne_nbc en_nbc store_b_nbc vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ NAND3 enable within the state before the window
xpe_nbc en_nbc store_b_nbc vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ NAND3 enable within the state before the window
xnw1_nbc win_nbc lc w1_nbc vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pc rises, shuts the window
xnw2_nbc w1_nbc lb w2_nbc vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pb falls, opens the window one device down, for a later turn-on
xnw3_nbc w2_nbc en_nbc vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ enable, settled a half-cycle ahead
xpw1_nbc win_nbc lb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ opening phase, only holds the gate before the window
xpw2_nbc win_nbc lc vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ pc rises, shuts the window
xpw3_nbc win_nbc en_nbc vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ holds the driver off while disabled
xni_nbc gate_nbc win_nbc vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ nfet driver gate
xpi_nbc gate_nbc win_nbc vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=0.58 ps=11.16 $ nfet driver gate
xdrv_nbc out gate_nbc vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ a quarter of the swing

.ends
