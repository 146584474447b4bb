# Design failures

Each note gives what failed in simulation, why, and what changed. All were seen on the schematic.

## Ring

- **Code-0 delay too slow.** An inverter sized for the 20 fF own-load budget (2.4/5 um) gave D(0) of 170 to 180 ps at ss, because it could not drive the bank's off residual and the wire estimate. The inverter was widened and the head pfet grown until `vr` sat within about 1% of the supply.
- **Hold lost to cell A.** While `pa` is held low, cell A drives it high, and a 1.5 um hold let `pa` cross mid-rail before release. An odd ring always leaves one held node fighting its driver, so all three holds were raised to about 8 um to keep the phase loads equal.
- **Gap at code 32 from series switches.** With the bank switched by nfets in series (c_j with c5, c_j with c5 and c4), the channel and junctions between the switches added 10 to 13 units when c5 turned on, and D jumped from 111 to 156 ps at tt. The added capacitance moves with the corner, so no fixed trim closed it. The code is now decoded on vdd inside `delay_cell` and every group has a single switch.
- **Long precharge delay.** The `pa` release came 1.3 to 1.7 ns after `run`, set by the slow `run_b` edge into the head switch. The delay's MIM load went from 8 to 3 units and `pulse_ctl` got a tapered `run_b` driver.
- **D(0) too slow at ss, then a large step.** With 0.7 um of switch a unit the off residual was 0.46 fF a unit and D(0) was 131 ps at ss_m20C_1v62. Narrower switches (0.45 um a unit) fixed D(0), and a 17% stronger inverter brought the step near 111 ps at ss from 4.1% to 3.3%.

## Sum block

- **Latch powered up enabled.** A slice latch that is opaque while the ring rests came up holding "enabled", and its NMOS driver held `out` at 0.19 V with 4 mA during `prebias`. A delayed copy of `env_b` now forces a slice off after several hundred picoseconds, which a keeper alone cannot do.
- **Slow bleed.** A bleed of long-channel devices loaded the latch node so much that it could not be written within a half-cycle. It was replaced by a weak clocked keeper and the force-off.
- **Majority too slow on minimum devices.** A majority gate of 0.42 um devices on the phases could not swing within a 125 ps half-period. A phase inverter and buffer now sit ahead of a larger majority.
- **Duty drift along the buffer.** Equal P/N ratios in every buffer stage moved the duty from 51% at the majority to between 36% and 65% at `lo_b`. Each stage now has its own ratio.
- **Pair starved at ss.** With the pfet switch on the drain side, the diode pfet saw only about half of vdd of gate drive at ss_m20C_1v62, and mid-rail sat 9 to 10% low. The switch moved to the vdd side.
- **Buffer chain swallowed the carrier in the whole transmitter.** Driven by the ring's own phases at tt (D = 123 ps), the majority output reached only 1.46 V and the third buffer stage stopped toggling, so `lo_b` never switched and the swing was 34 mV. The block bench had fed the phases through kit buffers, whose edges are much sharper than the loaded ring nodes.

- **Mirror majority too slow at ss.** Its output edges were 156 and 99 ps at ss_85C_1v62 even lightly loaded, longer than the 111 ps half-cycle, so it swung only about 1 V. Its own parasitics grow with its drive. Six NAND2 detectors, one for each pair of phases both high or both low, now drive a single-device majority node.
- **Current-summing majority.** Three inverters sharing one output settled where the saturated pfets meet the linear nfet, at 0.19 and 0.35 V at ss_m20C_1v62, not at thirds of the supply. It was dropped.
- **NAND2 into NAND3 majority.** Its single pull-up pfet was too weak against three stacks, and the output reached only 0.88 V at ss. It was dropped.
- **Buffer shortened the high time.** With six stages the duty of `lo_b` fell to 39% at ss_m20C_1v62, because the majority node's pfet rise and nfet fall were left unpaired. Seven stages flip the polarity and pair them.
- **NOR2 pulse lost at ss.** The NOR2's pfet stack shortened the NMOS gate pulse until the inverter chain dropped it. The NMOS side now uses NAND2 of `lo` and the latched enable.
- **PMOS predriver pulse lost at ss_m20C_1v62.** At a fan-out of 3.4 and a P/N ratio of 3 the gate pulse vanished. The chains now have four stages at a fan-out of 2 or less.
- **NMOS enable latch stuck at ss_85C_1v62.** With `lo_b` high for only about 96 ps the storage node stayed at mid-level. The write devices went to 2.5 and 1.2 um.
- **Still open: no carrier at the ss corners in the whole transmitter.** The block bench passes the 111 ps half-cycle at ss_m20C_1v62 with kit-buffer phases, but driven by the ring at 4.0 and 4.5 GHz the ss corners give no carrier at `out` (run `ludpulse`). This is on the pending list.

## Counter and envelope

- **Duplicate instance names.** Two devices in `counter_stage` and two in `envelope` shared a name and ngspice stopped with "device already exists". They were renamed.
- **done fell back to the time-out.** `done` decoded env3 and not env2, which left half a count from the ENV2 fall to the sampling edge, and at tt it missed. It now decodes env3 and not env1, settled a full count earlier.
- **ENV2 a count late at ss_m20C_1v62.** The falling-data setup was about 125 ps, the stand-in clock was low for only 266 ps (60% duty from a kit buffer), and `ck_b` led `ck` by 70 ps. Stage 1 pfets went to 3 um, the `ck_b` driver now leads by 15 to 25 ps, and the bench trims its stand-in clock to 50% duty.
- **Slow clock buffer.** A two-stage clock buffer at a fan-out of about 8 gave 200 ps from `pa` to `ck` and 80 to 115 ps edges at ss. It now has four stages for `ck` and three for `ck_b`.
- **Time-out missed at ss_m20C_1v62.** q = 15 arrived 40 to 55 ps inside the falling-edge flop's setup window, the counter wrapped and `done` only came at 16.7 counts. The time-out now decodes q >= 14, which is stable for two counts.
- **Slow done flop.** The falling-edge flop took about 200 ps to a clean `done` edge. Its stage 1 nfets went to 2 um and stage 2 pfets to 4 um.

## Whole transmitter

- **Benches far too slow.** A 16 ns single pulse took 176 CPU-seconds because the transient's print step of 2 ps also capped the internal step. The benches now give a print step of 10 to 100 ps and leave the step to the truncation-error control, which gave 34 s for the same pulse.
- **Power-up state of the run flop.** The operating point left the `pulse_ctl` flop set, so every bench began with a stray pulse. Each bench now holds `pd` for its first 0.5 ns, which clears the flop.
- **Benches timed out on a slower machine.** A clean clone on a machine about 1.9 times slower ran the energy, startup and wake benches past their 8-minute limit. Most of their time went to the code searches, because each step's alterparam and reset parsed the whole macro again (about 20 s at tt). The searches now move the code pins with alter, which keeps the parsed circuit and its mismatch sample, and measure one ring period in an 8 ns transient. The energy bench takes its three codes from a two-point line of carrier period against bank units with one measured correction.
