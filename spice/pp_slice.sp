.subckt pp_slice lo_b env env_b out vdd vss

* LOCAL CARRIER
* The pfet driver is active while lo_b is low, the nfet driver while it is high.
xnlo lo lo_b vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ the pfet NAND and the flop clocks
xplo lo lo_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ the pfet NAND and the flop clocks

* CLEAR
* env_late follows env through three long-channel inverters, several hundred picoseconds, longer than
* a carrier period at every corner. clr rises only once env has been low that long, when both flops
* already hold 0, and falls as soon as env rises. It brings the slice up disabled with the ring at rest.
xnag1 age1 env_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum load on env_b
xpag1 age1 env_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum load on env_b
xnag2 age2 age1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for delay
xpag2 age2 age1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for delay
xnag3 env_late age2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for delay
xpag3 env_late age2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for delay
xpclr1 clr_u env_late vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clr while env and env_late are low
xpclr2 clr env clr_u vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clr while env and env_late are low
xnclra clr env vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clr while env and env_late are low
xnclrb clr env_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clr while env and env_late are low

* PMOS ENABLE FLOP
* Takes env at the rise of lo_b, which ends the pfet's active half. The master is open while lo_b is
* low, the slave while it is high, so qp settles in the idle half before the next active one.
xpmpi1 mpi_u env vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ master input, open while lo_b is low
xpmpi2 mp lo_b mpi_u vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ master input, open while lo_b is low
xnmpi2 mp lo mpi_d vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ master input, open while lo_b is low
xnmpi1 mpi_d env vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ master input, open while lo_b is low
xpmpn1 mpn_u clr vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ master, cleared to 0
xpmpn2 mpb mp mpn_u vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ master, cleared to 0
xnmpna mpb mp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ master, cleared to 0
xnmpnb mpb clr vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ master, cleared to 0
xpmpk1 mpk_u mpb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper
xpmpk2 mp lo mpk_u vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper
xnmpk2 mp lo_b mpk_d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper
xnmpk1 mpk_d mpb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper
xpspi1 spi_u mpb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slave input, open while lo_b is high
xpspi2 sp lo spi_u vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slave input, open while lo_b is high
xnspi2 sp lo_b spi_d vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ slave input, open while lo_b is high
xnspi1 spi_d mpb vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ slave input, open while lo_b is high
xpspn1 spn_u clr vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ slave, cleared to 0, drives the NAND
xpspn2 qp sp spn_u vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ slave, cleared to 0, drives the NAND
xnspna qp sp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slave, cleared to 0, drives the NAND
xnspnb qp clr vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slave, cleared to 0, drives the NAND
xpspk1 spk_u qp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper
xpspk2 sp lo_b spk_u vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper
xnspk2 sp lo spk_d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper
xnspk1 spk_d qp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper

* NMOS ENABLE FLOP
* Takes env at the fall of lo_b, which ends the nfet's active half.
xpmni1 mni_u env vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ master input, open while lo_b is high
xpmni2 mn lo mni_u vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ master input, open while lo_b is high
xnmni2 mn lo_b mni_d vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ master input, open while lo_b is high
xnmni1 mni_d env vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ master input, open while lo_b is high
xpmnn1 mnn_u clr vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ master, cleared to 0
xpmnn2 mnb mn mnn_u vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ master, cleared to 0
xnmnna mnb mn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ master, cleared to 0
xnmnnb mnb clr vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ master, cleared to 0
xpmnk1 mnk_u mnb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper
xpmnk2 mn lo_b mnk_u vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper
xnmnk2 mn lo mnk_d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper
xnmnk1 mnk_d mnb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper
xpsni1 sni_u mnb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slave input, open while lo_b is low
xpsni2 sn lo_b sni_u vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slave input, open while lo_b is low
xnsni2 sn lo sni_d vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ slave input, open while lo_b is low
xnsni1 sni_d mnb vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ slave input, open while lo_b is low
xpsnn1 snn_u clr vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ slave, cleared to 0, drives the NAND
xpsnn2 qn sn snn_u vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ slave, cleared to 0, drives the NAND
xnsnna qn sn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slave, cleared to 0, drives the NAND
xnsnnb qn clr vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slave, cleared to 0, drives the NAND
xpsnk1 snk_u qn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper
xpsnk2 sn lo snk_u vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper
xnsnk2 sn lo_b snk_d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper
xnsnk1 snk_d qn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper

* PMOS PREDRIVER
* NAND2 of lo and qp, then four inverters at a fan-out near 2: gate_p is low while lo is high and qp
* is set. At ss_85C_1v62 two inverters at a fan-out near 3 left gate_p below 0.5 V.
xpndpc nand_p lo vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ carrier edge
xpndpe nand_p qp vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ holds the output high while disabled
xnndpc nand_p lo ndp_mid vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ carrier next to the output
xnndpe ndp_mid qp vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ enable settled a half-cycle ahead
xnip1 gp1 nand_p vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ fan-out near 2
xpip1 gp1 nand_p vdd vdd sky130_fd_pr__pfet_01v8 w=3.7 l=0.15 ad=1.073 as=1.073 pd=7.98 ps=7.98 $ fan-out near 2
xnip2 gp2 gp1 vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ fan-out near 2
xpip2 gp2 gp1 vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 nf=2 ad=1.0875 as=2.175 pd=0.58 ps=8.66 $ fan-out near 2
xnip3 gp3 gp2 vss vss sky130_fd_pr__nfet_01v8 w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ fan-out near 2
xpip3 gp3 gp2 vdd vdd sky130_fd_pr__pfet_01v8 w=9.7 l=0.15 nf=2 ad=1.4065 as=2.813 pd=0.58 ps=10.86 $ fan-out near 2
xnip4 gate_p gp3 vss vss sky130_fd_pr__nfet_01v8 w=6.7 l=0.15 nf=2 ad=0.9715 as=1.943 pd=0.58 ps=7.86 $ pfet driver gate
xpip4 gate_p gp3 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=1.16 ps=11.74 $ pfet driver gate

* NMOS PREDRIVER
* NAND2 of lo_b and qn, then five inverters: gate_n is high while lo_b is high and qn is set. Six
* stages from lo_b on either side keep the two driver edges together.
xpndnc nand_n lo_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ carrier edge
xpndne nand_n qn vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ holds the output high while disabled
xnndnc nand_n lo_b ndn_mid vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ carrier next to the output
xnndne ndn_mid qn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ enable settled a half-cycle ahead
xnin1 gn1 nand_n vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ fan-out near 1.5
xpin1 gn1 nand_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ fan-out near 1.5
xnin2 gn2 gn1 vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ fan-out near 1.5
xpin2 gn2 gn1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ fan-out near 1.5
xnin3 gn3 gn2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fan-out near 1.5
xpin3 gn3 gn2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ fan-out near 1.5
xnin4 gn4 gn3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fan-out near 1.5
xpin4 gn4 gn3 vdd vdd sky130_fd_pr__pfet_01v8 w=4.6 l=0.15 ad=1.334 as=1.334 pd=9.78 ps=9.78 $ fan-out near 1.5
xnin5 gate_n gn4 vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ nfet driver gate
xpin5 gate_n gn4 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ nfet driver gate

* DRIVERS
xpdrv out gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=1.16 ps=11.74 $ a quarter of the swing
xndrv out gate_n vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16 $ matched to the pfet driver

.ends
