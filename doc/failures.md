# Design failures

Each note gives what failed in simulation, why, and what changed. All were seen on the schematic.

## Ring

- **Code-0 delay too slow.** An inverter sized for the 20 fF own-load budget (2.4/5 um) gave D(0) of 170 to 180 ps at ss, because it could not drive the bank's off residual and the wire estimate. The inverter was widened and the head pfet grown until `vr` sat within about 1% of the supply.
- **Hold lost to cell A.** While `pa` is held low, cell A drives it high, and a 1.5 um hold let `pa` cross mid-rail before release. An odd ring always leaves one held node fighting its driver, so all three holds were raised to about 8 um to keep the phase loads equal.
- **Gap at code 32 from series switches.** With the bank switched by nfets in series (c_j with c5, c_j with c5 and c4), the channel and junctions between the switches added 10 to 13 units when c5 turned on, and D jumped from 111 to 156 ps at tt. The added capacitance moves with the corner, so no fixed trim closed it. The code is now decoded on vdd inside `delay_cell` and every group has a single switch.
- **Long precharge delay.** The `pa` release came 1.3 to 1.7 ns after `run`, set by the slow `run_b` edge into the head switch. The delay's MIM load went from 8 to 3 units and `pulse_ctl` got a tapered `run_b` driver.
- **D(0) too slow at ss, then a large step.** With 0.7 um of switch a unit the off residual was 0.46 fF a unit and D(0) was 131 ps at ss_m20C_1v62. Narrower switches (0.45 um a unit) fixed D(0), and a 17% stronger inverter brought the step near 111 ps at ss from 4.1% to 3.3%.

Drawn ring (extracted, ring_tuning bench):

- **Drawn ring too slow at ss.** The first drawing gave 3.30 and 3.26 GHz at code 0 at the ss corners, so 4.0 and 4.5 GHz were out of reach (-27% on ring_tuning). Each phase carried about 34 fF of wiring to fixed nets and each cell's bottom plates about 31 fF, which stays in series with every off switch, against a 10 fF budget. The bank switches went to 0.225 um a unit and the inverter to 5.2/20 um in two fingers, which brought D(0) to 103 to 104 ps at ss while D(63) at ff stayed at 151 ps.
- **Shields were not the main load.** Removing the vss shields beside the phases cut their load to fixed nets by only about 20%, because a 100 um met3 track has about 9 fF of fringe to the substrate on its own.
- **Plate islands were worse.** Bottom plates drawn as one island a unit raised their load to fixed nets from 30.4 to 31.5 fF, because the extracted fringe term outweighs the area term. They were merged again.
- **Narrow inverter fingers were weak.** Four 1.25 um nfet fingers gave 118.7 ps where 110 ps was expected, because narrow fingers are about 6% weaker per um in the kit's models. Two wide fingers are used.
- **Stronger inverter lifted the held phase.** With the larger inverter `pa` rose to 0.83 V while held at ff. The holds went from 7.6 to 14.4 um.
- **Wider head switch slowed the start.** A 274 um head pfet loaded `run_b` and made the first period 5.2% long at ff. The head stays at 190 um.
- **Decode lines under the plates.** Code and decode verticals under the bank coupled 14 fF a cell to the bottom plates. They run in margins beside the bank.
- **Phase drops side by side.** A cell's input and output verticals ran next to each other and coupled two phases. They are kept 3 um apart.
- **Cells overlapped.** The cell pitch was taken from the drawn width while the drops sat at negative x, so LVS found code lines shorted to bank nets. The pitch is taken from the bounding box.
- **MIM spacing in Magic.** A stacked group's via leg sat 1.28 um from the next group's capm, where 1.34 um is needed. Groups are 1.6 um apart.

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

Second rebuild of the carrier path:

- **Pair detectors fought at the majority node.** At ss_85C_1v62 the pull-up and pull-down of `maj_b` overlapped by about 40 ps each half-cycle and the seven-stage buffer swallowed the 89 ps high time, so no 4.0 or 4.5 GHz carrier reached `out` at the ss corners. The majority is now NAND3 of three NAND2 pairs on squared phases, all static complementary gates.
- **Symmetric majority did not swing.** An AOI222 majority on the squared phases carried six stacked-pair drains and never swung beyond 1.0 to 1.3 V at ss_85C_1v62. It was dropped.
- **Half-cycles set by stack position.** With one NAND3 stack the three carrier cycles of a ring period ran from 77 to 141 ps at ss_85C_1v62. The NAND3 pull-down is now three stacks in rotated order.
- **Taper at fan-out 3 lost the carrier.** A three-stage taper at fan-out 3 to 4 never toggled `lo_b` at ss_85C_1v62. It is six stages at fan-out 1.6.
- **Cross-coupled taper stalled.** A complementary chain whose complement came through a transmission gate lagged by 30 ps, and the coupled chains stopped toggling.
- **Duty drifted apart at the two ss corners.** A single inverter chain drifts in opposite directions at ss_85C_1v62 and ss_m20C_1v62 whatever its P/N ratio, so on the drawn ring's slower phases the carrier reached `out` at ss_85C_1v62 with less swing and not at ss_m20C_1v62. Fixed by the third rebuild below. The attempts are recorded in doc/attempts/sum_carrier_ss.md.

Third rebuild of the carrier path (edge-combining slices):

- **Long chains amplify a duty error at ss.** A bare inverter chain at a fan-out of 1.6 and 4.5 GHz turned 42% into 34% and then lost the carrier within three stages at ss_85C_1v62, and the balanced P/N ratio is 2.45 there and about 3.5 at ss_m20C_1v62. No 4.5 GHz signal now passes more than two gates: the combiner carries the phases at the ring rate and each slice combines their edges.
- **Mirror minority gate too slow at ss.** A minority gate of three rotated mirror copies on the squared phases swung only 0.34 to 1.49 V at ss_85C_1v62. Dropped.
- **Cross-coupled complementary taper latched.** A second chain made from `maj` through one more inverter, coupled at a quarter of each stage, latched at both ss corners and pulled the duty to 38% at tt. Dropped.
- **Enable latches shut on the wrong states.** The first cut of the slice assumed the ring steps 100, 110, 010, but a ring of inverting cells steps 100, 101, 001, so each enable latch was shut through its window and the state after it and stayed open in the half-cycle before. The hold gates were rewritten from the state sequence.
- **Turn-on at the top of the stack doubled the overlap.** With the window's opening phase next to the NAND3 output, the drivers turned on about 15 ps earlier and a pfet and an nfet driver were both past mid-rail for 0.33 of the time at tt instead of 0.18. The opening phase now sits one device down.
- **Weaker turn-on lost the windows at ss.** Smaller turn-on devices (to turn a driver off before the next one turns on) shrank the windows until the carrier at the load fell to 30 mV at ss_85C_1v62. Full-strength window gates were kept, and about 20 ps of overlap a carrier edge with them.

Drawn sum block:

- **Full-length tracks and an equal-branch tree.** The first drawing ran every line and true phase on met1 along the whole slice in two channels and joined the slices through an equal-branch met3 and met4 tree. The lines carried 180 fF of wiring each, a quarter to a half of it coupling to the neighbouring lines, and the branch lengths bought nothing because a met3 line of 300 um has a few ohms. Each line and true phase now has a met3 track of its own, and met1 only across the group that uses it (125 fF a line, attempt 15 in doc/attempts/sum_carrier_ss.md).
- **Output pair set the slices' height.** Its 13.5 um diode fingers fixed the distance between the slices' rows at 28.9 um, and every switched vertical crossed it. The pair is now drawn in 9 and 6 um fingers of the same widths.

Load's mean through the pulse:

- **A low-frequency lobe was left out of the band.** The pulse benches took the spectrum against the window's mean and walked from the peak to the first -10 dB crossing on each side, so a second lobe above -10 dB counted only once it overtook the carrier. The nfet drivers take more charge in their windows than the pfet drivers give in theirs, most at the cold slow corner, and the load's mean fell by 27 to 42 mV for the length of the envelope. Against the load's level before the pulse, that baseband pulse came within 1.6 to 1.8 dB of the carrier at both ss corners and to -11.5 dB at tt on the 3.5 GHz code. The benches now take the whole band against that level and print the level below 1 GHz. The pfet drivers went from 20 to 28 um and their window stacks from 14 to 16 um, which holds the level at least 14.7 dB down at tt and ff_m20C_1v98 on the three centres (`signoff sim` runs of the drawn block, 2026-12-21). Both ss corners still miss (doc/attempts/load_mean.md).
- **Ripple counted as half-cycles.** Once the load's mean held at tt, ripple of about 10 mV before the first carrier cycle crossed the window's mean and gave half-cycles of 26 to 46 ps (hand runs of the pulse35 decks). A half-cycle now counts only once the load passes 5% of the swing beyond the baseline.
- **No bench ran fast transistors at 85 C.** The configuration's four corners had fast transistors at -20 C only, and the wider pfet drivers were judged there. At 1.98 V and 85 C the nfet drivers lose 23% of their current against -20 C while the pfet drivers keep theirs, so the load's mean rises by about 39 mV through the 4.5 GHz pulse and its lobe comes within 7.9 dB of the carrier: -45.1% and a band of 0 to 4.95 GHz (`signoff sim signoff/ludpulse.toml pulse45 --corner ff_85C_1v98`, 2026-12-21). ff_85C_1v98 is now a corner of signoff/ludpulse.toml, so every row runs there. Three attempts to hold the mean there as well each broke a row that holds now, and the block stays as built (doc/attempts/load_mean.md, attempts 6 to 8). The re-arm interval was sized from 1.19 uA of leakage at `out` on the schematic block; the drawn block leaks 1.79 uA there, and the sequencer now re-arms after 14 idle clocks, not 23.

## Counter and envelope

- **Duplicate instance names.** Two devices in `counter_stage` and two in `envelope` shared a name and ngspice stopped with "device already exists". They were renamed.
- **done fell back to the time-out.** `done` decoded env3 and not env2, which left half a count from the ENV2 fall to the sampling edge, and at tt it missed. It now decodes env3 and not env1, settled a full count earlier.
- **ENV2 a count late at ss_m20C_1v62.** The falling-data setup was about 125 ps, the stand-in clock was low for only 266 ps (60% duty from a kit buffer), and `ck_b` led `ck` by 70 ps. Stage 1 pfets went to 3 um, the `ck_b` driver now leads by 15 to 25 ps, and the bench trims its stand-in clock to 50% duty.
- **Slow clock buffer.** A two-stage clock buffer at a fan-out of about 8 gave 200 ps from `pa` to `ck` and 80 to 115 ps edges at ss. It now has four stages for `ck` and three for `ck_b`.
- **Time-out missed at ss_m20C_1v62.** q = 15 arrived 40 to 55 ps inside the falling-edge flop's setup window, the counter wrapped and `done` only came at 16.7 counts. The time-out now decodes q >= 14, which is stable for two counts.
- **Slow done flop.** The falling-edge flop took about 200 ps to a clean `done` edge. Its stage 1 nfets went to 2 um and stage 2 pfets to 4 um.

Ring-rate paths:

- **ENV1 a count late after the compare rework.** Thirteen more flops on `ck` left it late against `ck_b`, and three edges landed a count late at ss_m20C_1v62. The `ck` chain is 1.5 times wider.
- **Flop delay line lost a count under mismatch.** Two of 15 samples at ss_m20C_1v62 put two or three edges a count late, where `ck` was high for only 272 of 673 ps. The delay line is now three latches, so a late input moves an edge later instead of a whole count.
- **Falling-edge flops in the delay line.** A tspc_dffn stage answered 305 ps after `ck` fell and ENV2 missed it. It was reverted.
- **Latches with an early ck_b.** `ck_b` fell 80 ps before `ck` rose, and ENV2's clear landed 52 to 60 ps into its window. The `ck_b` chain was slowed to line up with `ck`.
- **Look-ahead as NOR gates.** next3 went from 433 to 394 ps, but next2 and the bit 0 toggle slowed from the added load on q0. Kept. The 300 ps budget is still missed because a TSPC flop and the next flop's setup already take about 267 ps at ss_m20C_1v62 (doc/attempts/ring_rate_paths.md).

## Whole transmitter

- **Benches far too slow.** A 16 ns single pulse took 176 CPU-seconds because the transient's print step of 2 ps also capped the internal step. The benches now give a print step of 10 to 100 ps and leave the step to the truncation-error control, which gave 34 s for the same pulse.
- **Power-up state of the run flop.** The operating point left the `pulse_ctl` flop set, so every bench began with a stray pulse. Each bench now holds `pd` for its first 0.5 ns, which clears the flop.
- **Benches timed out on a slower machine.** A clean clone on a machine about 1.9 times slower ran the energy, startup and wake benches past their 8-minute limit. Most of their time went to the code searches, because each step's alterparam and reset parsed the whole macro again (about 20 s at tt). The searches now move the code pins with alter, which keeps the parsed circuit and its mismatch sample, and measure one ring period in an 8 ns transient. The energy bench takes its three codes from a two-point line of carrier period against bank units with one measured correction.
- **Crossed corner stopped the ring bench.** At ff_85C_1v62 (outside the locked corners) the ring's block bench stopped with "timestep too small" on the precharge-delay nfet's source node at 19.7 ns. The same deck ran through with method=gear, monotonic and with every code step under 2.8%, so we take it as a numerical failure of the trapezoidal step, not of the circuit.
- **Dollar sign read as a comment.** In the sum block's code search, lines such as `alterparam code = $mid` in an included control block lost everything from the `$` on, and the search went wrong without an error. They were rewritten as `code=$mid`. The other searches, whose variables follow a space too, gave the expected codes in their run logs.
- **Five copies of the code search.** The pulse, edges, energy, sum block and ring benches each had their own search, and the sum block's parsed the deck again at each step (about 50 s a parse with the extracted ring). One search (benches/code_search.sp) now serves every bench: it interpolates the next code on bank units between the two nearest measured codes, probes one ring period in a short transient, and moves the sources with alter, never with a second parse.
- **Slice enables charged over several windows.** In the whole transmitter, ENV0's first count at tt carried no carrier and cut a 56 ps half-cycle (pulse35, 0.39 D). Each window's enable latch was a 0.84 um pass gate straight onto its NAND3's 14 um enable device, fed from a 1.5/4 um inverter on 37 fF of slice wiring, and the envelope complement came from a 0.84/1.68 um inverter. At tt an enable took 570 ps to rise after `env0`, and at ss_m20C_1v62 about 780 ps, longer than a ring period, so windows opened part-way and cut runts. The sum block's own bench had not shown it, because kit buffers drive its envelopes with sharp edges and hold them. The latch now stores on a small inverter and two inverters drive the NAND3's enable, the slice's enable inverter is 3.75/10 um and the envelope complements are 3.36/6.72 um. pulse35 at tt then gave 0.88 D, and pulse45 at ss_m20C_1v62 moved from +7.8% and 140 mV to +0.36% and 212 mV (`signoff sim signoff/ludpulse.toml`, 2026-12-20).
- **Runt at ff after the enable latches were buffered.** With the slice enables fast, an envelope edge that reaches a latch just as it shuts can leave the storage node part-way (1.55 V of 1.98 V in a probe at ff_m20C_1v98), and the buffered enable ramps into the window. carrier_half_cycle_4g5 fell to 0.14 D at ff_m20C_1v98 in run `ludpulse3`. A keeper tried by hand kept the latches from being written at ss_m20C_1v62, and a clocked feedback that restores the node left a runt of 0.12 D at ff, so the part-way node is not the only cause (doc/attempts/sum_carrier_ss.md, attempts 17 and 18). Not mended, and the row is pending.
- **Ring cells unequal from their phase tracks.** The drawn ring ran `pa`, `pb` and `pc` side by side, so two cells had 4.6 fF from input to output and cell A none, and cell A was 2 to 3.5 ps faster. The carrier periods repeated a 1.5% pattern and the startup row missed. The tracks now rotate under the three cells (doc/attempts/startup.md).
- **Not-equal in a control block.** `!=` gave "PPerror: syntax error", so the step through two known codes never ran and the search took extra probes. It is written `ne`.
- **Underscore ends a variable inside an index.** `$search_probes[$probe_index]` read a variable named `probe`, so ring_tuning's codes 0 and 63 were never measured. The index variable has no underscore.
- **Labels read as numbers.** A `foreach` over `4g5 4g0 3g5` gave 4E+09, because ngspice reads 4g5 as 4 giga. The loop runs over whole figure names.
- **Dots end no variable name.** In sum_swing, `v(xsum.xslice$k.gate_$w)` read a variable named `k.gate_`, and every window measure failed. The bench loops over the whole node names.

## Sequencer and the benches around it

- **Icarus runs one transient a process.** Through d_cosim, the wake bench's code search ran, and its wake run then stopped with "This VVP simulation has already run and can not be reused", because Icarus' simulation library cannot start again in the same ngspice process. The wake and ook benches now have one transient each: the code comes from the corner's table in search_start, and `benches/code_check.sp` checks it on the run's first pulse and fails the run if the carrier lies more than a code step from the target.
- **XSPICE devices tighten the step control of the whole circuit.** ngspice cut trtol to 1 as soon as the d_cosim bridges were in the deck, so the transmitter took more timepoints than in any other bench, and the first d_cosim wake run at tt took 456 s against 414 s with the sequencer's transistor netlist (fixed code, 2026-12-21). With `.option xtrtol=7` the step control matches the other benches, and the d_cosim wake took 323 s at tt and 593 s at ff_m20C_1v98, against 493 s and 854 s with the transistor netlist, each run beside three others.
- **Clock edges in the transistor netlist.** With the sequencer as kit cells, every edge of the 37.8 MHz bench clock took about 30 timepoints of the whole macro, about half the points of the ook run. The ook bench took 400 s at tt that way and 189 s through d_cosim.
- **Verilator through d_cosim.** A sequencer built with `ngspice vlnggen` did not reset, and its outputs did not follow the sequence, in a short test of both the gate-level netlist and the RTL. Icarus was kept, and the cause was not traced.
- **Stop times lost to a new plot.** The pulse benches computed their stop time as a vector before the first pulse, and the second `tran` stopped with "TSTOP is invalid", because each `tran` makes a new plot and the vector stayed in the old one. Stop times are kept as variables.
- **Edge window cut off at ss.** The first edges run sized from Stop ended before the clock edge that closes the window of ENV3's fall at ss_85C_1v62, where trig reaches `run` about 0.5 ns later than at tt, and one edge was counted as misplaced. The transient now ends 1 ns plus Stop + 4 counts after trig.
- **Kit cells of the flow's synthesis.** The flow's synthesis chose 18 kit cells (nor2_8 and o21ai_4 among them) where a synthesis with Yosys alone had chosen 29 others, and the set changed again when the idle limit changed. `make seq_netlist` names every kit cell that signoff/ludpulse.toml does not list, and fails.
- **First pulse after prebias costs more.** In the energy bench the first pulse took 4.5 pJ more than the second and third at tt (run `ludpulse4`, by reading the three pulses of each centre), because `oe` now holds the output pair on for about 2.4 ns after `prebias` falls. The energy row reads the third pulse, so this does not enter it.
- **Re-arm left out of the idle and energy figures.** The README said that the macro draws only leakage between pulses, and gave the energy figure without its conditions. Each re-arm in READY turns the output pair on through `oe` for four clocks, one re-arm every 18 clocks whether pulses are sent or not, and the pair draws 1.29 mA at tt (output_pair block bench, schematic, 2026-12-22), up to 245 pJ a re-arm. The energy bench runs no sequencer, so its figure holds for one 100 ns period with no re-arm. The README and the energy row now say so.

## Crossed corners

We ran each block's shortest bench once, outside CI, at the crossings that the specification's ranges allow, from `benches/crossed.toml` (2026-12-20): ff_85C_1v62, ss_m20C_1v98, ss_85C_1v62 with res and cap low, and ff_m20C_1v98 with res and cap high. The drawn ring and counter stage ran extracted, the rest on its schematic.

| Bench | ff_85C_1v62 | ss_m20C_1v98 | ss_85C_1v62, rc low | ff_m20C_1v98, rc high |
|---|---|---|---|---|
| ring_tuning, worst centre error | -1.04% | +0.86% | -0.54% | +1.57% (code step 4.1%) |
| stage_toggle, missed toggles | 0 | 0 | 0 | 0 |
| output_pair, mid-rail and resistance | +5.0%, 61 ohms | -7.9%, 54 ohms | +0.1%, 90 ohms | -7.6%, 36 ohms |
| sum_swing, swing at the load (taper design) | 617 mV | 821 mV | 334 mV, pfet gate held low | 838 mV |
| sum_swing, swing at the load (edge-combining slices) | 597 mV | 834 mV | 581 mV | 860 mV |
| sum_swing, duty and shortest half-cycle at out (edge-combining slices) | 50.6%, 0.98 D | 50.3%, 0.98 D | 47.7%, 0.93 D | 53.3%, 0.93 D |
| ring_osc (ring sizes before the drawn ring's resize) | stopped, see below | monotonic | monotonic | monotonic |
| envelope, misplaced edges in eleven Start settings | 0 | 0 | 0 | 0 |
| envelope, worst edge margin | 79 ps | 79 ps | 135 ps | 59 ps |
| envelope, counter / envelope / done paths | 346 / 329 / 380 ps | 317 / 301 / 371 ps | 471 / 451 / 513 ps | 242 / 230 / 292 ps |
| ring_osc, drawn ring extracted: code 31 to 32 | D falls 0.68 ps | rises 0.02 ps | D falls 0.79 ps | D falls 0.10 ps |
| ring_osc, drawn ring extracted: largest code step at the three centres | 2.9% | 2.6% | 1.4% | 4.3% (code 48) |
| ring_osc, drawn ring extracted: idle current with the head switch off | 1776 nA | 0.4 nA | 27 nA | 9.7 nA |

- **Sum block at ss with low passives.** With the fast bank the 4.5 GHz code is 6, and with the taper design the slices' pfet driver gate stayed low for the whole pulse, as at the locked ss_85C_1v62 corner. The edge-combining slices pass there (581 mV, rerun from `benches/crossed.toml` on the same day with the sum block on its schematic).
- **Ring bench stopped at ff_85C_1v62.** The trapezoidal step failed with "timestep too small" on the precharge-delay nfet at 19.7 ns. With method=gear the deck ran through, monotonic and with every code step under 2.8%, so we take it as numerical.
- **Bank not monotonic at the step from segment 1 to segment 2.** ring_osc on the drawn ring, extracted (`signoff sim benches/crossed.toml ring_osc`, 2026-12-20), measures D at codes 15 and 16, 31 and 32, 47 and 48. At three of the four crossings D at code 32 lies 0.1 to 0.8 ps under D at code 31, against the plan's monotonic bank. The fall is under one unit's step; its cause in the bank's segment bases was not traced in this session, and at the locked corners the bench was not rerun after the ring's resize. At ff_85C_1v62 the 4.5 GHz centre falls on code 32, right at that step, where the bench measured a 2.3% step to the next code. A code search that assumes a monotonic bank can stop on the wrong side of it, and the plan's budget is missed (pending as code_step). The same run shows a 4.3% step at code 48 at ff_m20C_1v98 with high passives, over the 4% budget, while the nearest code still lands within 2%.
- **Envelope at the crossings.** `signoff sim benches/crossed.toml envelope` (2026-12-20, counter stage extracted, tspc_dff with its split q_b) kept every envelope edge on its half-count at all four crossings. The ring-rate paths run 301 to 471 ps at the three slow or mixed crossings, over the plan's 300 ps as at the locked ss_m20C_1v62 corner (pending as ring_rate_paths), and the slowest, ss_85C_1v62 with low passives, still leaves 135 ps of edge margin because its count period is 663 ps. At ff_85C_1v62 the bench's own code search stopped after ten steps at code 22, so the ring ran 10% fast there, a harder case for the paths than the product code.
- **Idle current at ff_85C_1v62.** The ring draws 1.78 uA with its head switch off at ff, 85 C and 1.62 V, against 0.06 uA for the whole transmitter at tt. The power-down row is judged at tt only; the figure is for the datasheet.
- **Sum block at the crossings.** The sum_swing rows above ran the sum block on its schematic, before it was drawn. They were not repeated on the drawn block, which misses at the locked ss corners already (doc/attempts/sum_carrier_ss.md, attempts 14 and 15).
- **ring_osc at ff_85C_1v62** ran through with the default method on the drawn ring, so the earlier timestep failure does not recur there.
- **Code step at ff with high passives.** The largest step near the centres is 4.1%, over the plan's 4% budget, while the nearest code still lands within 1.6%.

Whole transmitter at the crossings (`signoff sim benches/crossed.toml pulse35`, `pulse40` and `pulse45`, 2026-12-21, ring, counter stage and sum block extracted, the block as built with 28 um pfet drivers). Each cell gives the centre error on the code that the bench chose, the -10 dB band and the level below 1 GHz against the peak. At ss_85C_1v98 and ss_m20C_1v98 the code table starts from the fast code for 1.98 V, and the bench's post failed on that first pulse, which is longer than its transient ("window lies outside the waveform"); the cells give the two bracket codes that the search found, posted by hand with `python3 -m model.post pulse` on a folder holding only those two.

| Crossing | 3.5 GHz | 4.0 GHz | 4.5 GHz |
|---|---|---|---|
| tt_m20C_1v62 | -0.43%, 3.14 to 3.83 GHz, -11.3 dB | +17.5% on code 6, a probe far off 4.0 GHz; the bracket codes 17 and 18 give -44.9%, 0 to 4.41 GHz, -6.0 dB | -0.83%, 3.97 to 4.95 GHz, -11.3 dB |
| tt_m20C_1v98 | -0.84%, 3.15 to 3.79 GHz, -17.1 dB | -0.42%, 3.59 to 4.38 GHz, -21.0 dB | +0.81%, 4.10 to 4.97 GHz, -19.0 dB |
| tt_85C_1v62 | -0.49%, 3.14 to 3.82 GHz, -18.6 dB | -33.6%, 0 to 5.31 GHz, -4.5 dB | -35.3%, 0 to 5.82 GHz, -1.9 dB |
| tt_85C_1v98 | -0.09%, 3.17 to 3.82 GHz, -16.5 dB | -0.57%, 3.60 to 4.36 GHz, -16.6 dB | -0.24%, 4.05 to 4.92 GHz, -14.8 dB |
| ss_85C_1v98 | +1.24%, 3.20 to 3.88 GHz, -21.5 dB | +0.10%, 3.61 to 4.40 GHz, -22.7 dB | -1.80%, 3.97 to 4.87 GHz, -11.0 dB |
| ss_m20C_1v98 | -0.31%, 3.15 to 3.83 GHz, -16.6 dB | +0.02%, 3.61 to 4.39 GHz, -16.0 dB | -2.06%, 3.95 to 4.86 GHz, -11.1 dB |
| ff_85C_1v62 | +0.42%, 3.17 to 3.86 GHz, -18.8 dB | -1.11%, 3.57 to 4.34 GHz, -14.1 dB | +0.56%, 4.07 to 4.98 GHz, -15.1 dB |
| ff_m20C_1v62 | -0.91%, 3.13 to 3.81 GHz, -16.7 dB | +0.58%, 3.64 to 4.41 GHz, -17.2 dB | -0.32%, 4.03 to 4.94 GHz, -14.1 dB |

- **Typical transistors at 1.62 V.** At tt_85C_1v62 the 4.0 and 4.5 GHz pulses miss (-33.6% and -35.3%) and at tt_m20C_1v62 the 4.0 GHz pulse misses (-44.9% on its bracket codes), each with a low-frequency lobe within 10 dB of the carrier that takes the band down to 0 Hz, as at the ss corners. Every other crossing meets the centre and bandwidth rows on all three codes. These misses stand in signoff/pending beside the rows.

