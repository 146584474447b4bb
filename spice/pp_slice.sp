.subckt pp_slice lo_b env env_b out vdd vss

* The pfet driver is active while lo_b is high, the nfet driver while lo_b is low. Both predrivers take lo_b,
* three stages each, so the two driver edges come from the same carrier edge.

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

* LOCAL CLOCK
* lo, the complement of lo_b one stage later, is the flops' second clock.
xnlon lo lo_b vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ flop clocks only
xplon lo lo_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ flop clocks only

* PMOS ENABLE FLOP
* Takes env at the fall of lo_b, which ends the pfet's active half: the master is open while lo_b is high,
* the slave while it is low. qp settles three stages into the idle half, before the next active one.
xpmpi1 mpi_u env vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ master input, open while lo_b is high
xpmpi2 mp lo mpi_u vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ master input, open while lo_b is high
xnmpi2 mp lo_b mpi_d vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ master input, open while lo_b is high
xnmpi1 mpi_d env vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ master input, open while lo_b is high
xpmpn1 mpn_u clr vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ master, cleared to 0
xpmpn2 mpb mp mpn_u vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ master, cleared to 0
xnmpna mpb mp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ master, cleared to 0
xnmpnb mpb clr vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ master, cleared to 0
xpmpk1 mpk_u mpb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper
xpmpk2 mp lo_b mpk_u vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper
xnmpk2 mp lo mpk_d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper
xnmpk1 mpk_d mpb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper
xpspi1 spi_u mpb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slave input, open while lo_b is low
xpspi2 sp lo_b spi_u vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slave input, open while lo_b is low
xnspi2 sp lo spi_d vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ slave input, open while lo_b is low
xnspi1 spi_d mpb vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ slave input, open while lo_b is low
xpspn1 spn_u clr vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ slave, cleared to 0, drives the NAND
xpspn2 qp sp spn_u vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ slave, cleared to 0, drives the NAND
xnspna qp sp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slave, cleared to 0, drives the NAND
xnspnb qp clr vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slave, cleared to 0, drives the NAND
xpspk1 spk_u qp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper
xpspk2 sp lo spk_u vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper
xnspk2 sp lo_b spk_d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper
xnspk1 spk_d qp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper

* NMOS ENABLE FLOP
* Takes env at the rise of lo_b, which ends the nfet's active half. The slave node qn_b itself drives the
* NOR, two stages after the edge: clr forces it high through the master (mnb low) while the slave is
* open and through the keeper (qn low) while it is shut.
xpmni1 mni_u env vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ master input, open while lo_b is low
xpmni2 mn lo_b mni_u vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ master input, open while lo_b is low
xnmni2 mn lo mni_d vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ master input, open while lo_b is low
xnmni1 mni_d env vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ master input, open while lo_b is low
xpmnn1 mnn_u clr vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ master, cleared to 0
xpmnn2 mnb mn mnn_u vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ master, cleared to 0
xnmnna mnb mn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ master, cleared to 0
xnmnnb mnb clr vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ master, cleared to 0
xpmnk1 mnk_u mnb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper
xpmnk2 mn lo mnk_u vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper
xnmnk2 mn lo_b mnk_d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper
xnmnk1 mnk_d mnb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper
xpsni1 sni_u mnb vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ slave input, open while lo_b is high, drives the NOR
xpsni2 qn_b lo sni_u vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ slave input, open while lo_b is high, drives the NOR
xnsni2 qn_b lo_b sni_d vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ slave input, open while lo_b is high, drives the NOR
xnsni1 sni_d mnb vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ slave input, open while lo_b is high, drives the NOR
xpsnn1 snn_u clr vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ keeper feedback, 0 while cleared
xpsnn2 qn qn_b snn_u vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ keeper feedback, 0 while cleared
xnsnna qn qn_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ keeper feedback, 0 while cleared
xnsnnb qn clr vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ keeper feedback, 0 while cleared
xpsnk1 snk_u qn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper
xpsnk2 qn_b lo_b snk_u vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper
xnsnk2 qn_b lo snk_d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper
xnsnk1 snk_d qn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper

* PMOS PREDRIVER
* NAND2 of lo_b and qp, then two inverters: gate_p is low while lo_b is high and qp is set.
xpndpc nand_p lo_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ carrier edge
xpndpe nand_p qp vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ holds the output high while disabled
xnndpc nand_p lo_b ndp_mid vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ carrier next to the output
xnndpe ndp_mid qp vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ enable settled a half-cycle ahead
xnip1 gp1 nand_p vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ fan-out near 2
xpip1 gp1 nand_p vdd vdd sky130_fd_pr__pfet_01v8 w=6.6 l=0.15 nf=2 ad=0.957 as=1.914 pd=0.58 ps=7.76 $ fan-out near 2
xnip2 gate_p gp1 vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=0.15 ad=1.566 as=1.566 pd=11.38 ps=11.38 $ pfet driver gate
xpip2 gate_p gp1 vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 nf=4 ad=2.03 as=3.045 pd=1.16 ps=8.74 $ pfet driver gate

* NMOS PREDRIVER
* NOR2 of lo_b and qn_b, then two inverters: gate_n is high while lo_b is low and qn is set.
xpnrne nrn_u qn_b vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ enable settled a half-cycle ahead
xpnrnc nor_n lo_b nrn_u vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ carrier next to the output
xnnrnc nor_n lo_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ carrier edge
xnnrne nor_n qn_b vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ holds the output low while disabled
xnin1 gn1 nor_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fan-out near 2
xpin1 gn1 nor_n vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ fan-out near 2
xnin2 gate_n gn1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ nfet driver gate
xpin2 gate_n gn1 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 nf=2 ad=1.015 as=2.03 pd=0.58 ps=8.16 $ nfet driver gate

* DRIVERS
xpdrv out gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=1.16 ps=11.74 $ a quarter of the swing
xndrv out gate_n vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16 $ matched to the pfet driver

.ends
