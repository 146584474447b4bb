.subckt pp_slice lo_b env env_b out vdd vss

* LOCAL CLOCK
xnlo lo lo_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clocks the latches and the NMOS predriver
xplo lo lo_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ clocks the latches and the NMOS predriver

* ENVELOPE AGE
* env_b_late follows env_b after several hundred picoseconds, longer than
* any half-cycle at every corner. A slice disabled for that long is forced
* off, so a latch that stays opaque while the ring rests cannot keep a
* driver on from power-up.
xnag1 age1 env_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum load on env_b
xpag1 age1 env_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum load on env_b
xnag2 age2 age1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for delay
xpag2 age2 age1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for delay
xnag3 env_late_b age2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for delay
xpag3 env_late_b age2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for delay
xnag4 env_b_late env_late_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for delay
xpag4 env_b_late env_late_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for delay

* PMOS ENABLE LATCH
* Transparent while lo_b is low, when the NAND output is high whatever env_p is.
xpe1 pe_up env vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ writes within a short half-cycle
xpe2 pe_s lo_b pe_up vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ writes within a short half-cycle
xne2 pe_s lo pe_dn vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ writes within a short half-cycle
xne1 pe_dn env vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ writes within a short half-cycle
xpe3 env_p pe_s vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fanout near 2
xne3 env_p pe_s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fanout near 2
xpe4 pe_kup env_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
xpe5 pe_s lo pe_kup vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
xne5 pe_s lo_b pe_kdn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
xne4 pe_kdn env_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
xpef1 pe_f env vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ overrides the keeper
xpef2 pe_s env_late_b pe_f vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ overrides the keeper

* NMOS ENABLE LATCH
* Transparent while lo_b is high, when the NOR output is low whatever env_b_n is.
xpb1 nb_up env_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ writes within a short half-cycle
xpb2 nb_s lo nb_up vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ writes within a short half-cycle
xnb2 nb_s lo_b nb_dn vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ writes within a short half-cycle
xnb1 nb_dn env_b vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ writes within a short half-cycle
xpb3 env_b_n nb_s vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fanout near 2
xnb3 env_b_n nb_s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fanout near 2
xpb4 nb_kup env_b_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
xpb5 nb_s lo_b nb_kup vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
xnb5 nb_s lo nb_kdn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
xnb4 nb_kdn env_b_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
xnbf1 nb_s env_b nb_f vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ overrides the keeper
xnbf2 nb_f env_b_late vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ overrides the keeper

* NAND2 PREDRIVER
xpna nand env_p vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ fanout near 2
xpnb nand lo_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ fanout near 2
xnnb nand lo_b nand_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lo_b next to the output for the fast edge
xnna nand_mid env_p vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair
xnp1 nand_1 nand vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ fanout near 2
xpp1 nand_1 nand vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ fanout near 2
xnp2 nand_2 nand_1 vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ fanout near 2
xpp2 nand_2 nand_1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 nf=2 ad=0.6525 as=1.305 pd=0.58 ps=5.66 $ fanout near 2
xnp3 nand_3 nand_2 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ fanout near 2
xpp3 nand_3 nand_2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16 $ fanout near 2
xnp4 gate_p nand_3 vss vss sky130_fd_pr__nfet_01v8 w=4.3 l=0.15 nf=2 ad=0.6235 as=1.247 pd=0.58 ps=5.46 $ PMOS driver gate
xpp4 gate_p nand_3 vdd vdd sky130_fd_pr__pfet_01v8 w=13.8 l=0.15 nf=4 ad=2.001 as=3.002 pd=1.16 ps=8.64 $ PMOS driver gate

* NMOS PREDRIVER
* A NAND2 on lo and the enable replaces the NOR2, because the NOR2's pfet
* stack shortens the NMOS pulse at the ss corners until the chain drops it.
xnen env_n env_b_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ enable, not timing
xpen env_n env_b_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ enable, not timing
xpra nlo env_n vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ fanout near 2
xprb nlo lo vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ fanout near 2
xnrb nlo lo nlo_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lo next to the output for the fast edge
xnra nlo_mid env_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair
xnn1 nlo_1 nlo vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ fanout near 2
xpn1 nlo_1 nlo vdd vdd sky130_fd_pr__pfet_01v8 w=1.9 l=0.15 ad=0.551 as=0.551 pd=4.38 ps=4.38 $ fanout near 2
xnn2 nlo_2 nlo_1 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ fanout near 2
xpn2 nlo_2 nlo_1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.8 l=0.15 ad=1.102 as=1.102 pd=8.18 ps=8.18 $ fanout near 2
xnn3 gate_n nlo_2 vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ NMOS driver gate
xpn3 gate_n nlo_2 vdd vdd sky130_fd_pr__pfet_01v8 w=7.7 l=0.15 nf=2 ad=1.117 as=2.233 pd=0.58 ps=8.86 $ NMOS driver gate

* DRIVERS
xpdrv out gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=1.16 ps=13.74 $ a quarter of the swing at ss_m20C
xndrv out gate_n vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 nf=2 ad=1.087 as=2.175 pd=0.58 ps=8.66 $ matched to the PMOS driver at tt

.ends
