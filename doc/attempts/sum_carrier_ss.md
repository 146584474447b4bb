# Carrier path at the two ss corners (sum_swing.swing_mv, pulse45 at ss_m20C_1v62, duty and shortest half-cycle)

Every figure below is from the ring-driven block bench (the real ring with its delay cells and clock
buffers, 4.5 GHz code 5 at ss_85C_1v62, code 4 at ss_m20C_1v62, code 20 at tt, code 30 at ff, all
four slices on) unless it names a signoff run. D is half the carrier period: 111 ps at ss, 104 ps at
tt, 78 ps at ff.

## What limits it

At ss_85C_1v62 and ss_m20C_1v62 a 4.5 GHz carrier is about two fan-out-of-4 delays a half-cycle.
A bare chain of inverters driven with 50% duty and 60 ps edges (benches not kept, run by hand):

| fan-out, P/N | ss_85C after 6 stages | ss_m20C after 6 stages |
|---|---|---|
| 3, 2.3 | carrier lost after 4 stages | carrier lost after 4 stages |
| 2, 2.3 | duty 53.8% | lost after 5 stages |
| 2, 2.6 | 49.7% | 70.4% |
| 2, 3.0 | 41.2% | 58.6% |
| 1.6, 2.8 | 48.7% | 55.2% |
| 1.6, 2.8, cross-coupled pair of chains at 0.25 | 50.4% | 50.2% |

A single chain drifts in opposite directions at the two ss corners whatever its P/N ratio, so the
duty at the end of the path (taper plus predriver, 8 to 12 stages) cannot be held at both. A
cross-coupled complementary pair of chains holds it at both, but needs an aligned complement at its
input (attempt 5).

## Attempts

1. **Symmetric majority (AOI222) on the squared phases.** maj never swung beyond 1.0 to 1.3 V at
   ss_85C_1v62 for any sizing (six stacked-pair drains on the output against one 2-stack). Dropped
   for NAND2 into NAND3.
2. **NAND2 into a single NAND3 stack.** The three carrier cycles of a ring period had half-cycles from
   77 to 141 ps at ss_85C_1v62, set by the stack position of the pair that switched. The NAND3
   pull-down is now three rotated stacks: 110 and 114 ps at ss_85C, 109 and 108 ps at ss_m20C.
3. **Taper at fan-out 3 to 4 (three stages) as the brief asks.** lo_b never toggled at ss_85C_1v62
   (car2 swung 0 to 0.86 V). Now six stages at fan-out 1.6.
4. **Six-stage taper (P/N 2.8) with NAND predrivers of four to six stages (commit 10d020a).** tt and
   ff met (duty at out 49 to 52%, shortest half 0.94 to 0.97 D); ss_m20C: duty 51%, shortest half
   0.66 D, swing 514 mV; ss_85C: lo_b at 40% and the pfet gate stuck low (the pfet-off pulse was
   swallowed), swing 405 mV with the nfets alone.
5. **Cross-coupled complementary taper.** In the circuit the complement came through a transmission
   gate from maj or from the first inverter; it lagged the inverter path by 30 ps with slower edges
   and the coupled chains stalled: lo never toggled at any corner.
6. **Gated-inverter slices on one shared carrier line.** Shortest path, but 250 to 300 fF toggling
   at 4.5 GHz for the whole run, about 40 to 50 pJ more a pulse at tt; not built.
7. **As built: six-stage taper at fan-out 1.6, P/N 2.6, three-stage NAND/NOR predrivers on lo_b.**
   ss_85C: lo_b 42%, duty at out 53.6%, shortest half 101 ps (0.91 D), 580 mV at the load;
   tt: 52.2%, 99 ps (0.95 D), 715 mV; ff: 46.0%, 71 ps (0.91 D), 826 mV. ss_m20C: lo_b at 64%, the
   pfet gate stays low, no carrier at out (pulse45 at ss_m20C_1v62: swing 4 mV).
8. **Same slices with stronger NAND/NOR pull-ups and the taper at P/N 2.8.** ss_m20C met: lo_b 48%,
   duty at out 54.9%, shortest half 94 ps (0.85 D), 581 mV; ff 41.6% (misses 50 +/- 8 by 0.4);
   ss_85C: lo_b at 36% and both driver gates stuck high, no carrier.

9. **As built now: attempt 7 with the taper at P/N 2.45.** ss_85C at code 4: lo_b 42%, duty at out
   53.1%, shortest half 100 ps (0.92 D), 581 mV; at code 5: 57.0%, 93 ps (0.84 D), 572 mV, but the
   pfet gate is off for only 49 ps of each period and the two drivers overlap by about a quarter of a
   period; tt: 52.3%, 99 ps (0.95 D), 715 mV; ff: 46.3%, 71 ps (0.92 D), 826 mV; ss_m20C: still no
   carrier. Skewing the pfet predriver towards a longer off time (stronger NAND and second-inverter
   pull-ups) swallowed the pfet's on pulse instead at ss_85C: the predriver is within a few
   picoseconds of losing one or the other half there.

## In the whole transmitter (attempt 7, signoff sim)

| run | code | centre_error_pct | bw_ghz | swing_mv | duty_pct | min_half_ps |
|---|---|---|---|---|---|---|
| pulse45 ss_85C_1v62 | 4 | -92.78 | 0.586 | 656.4 | 30.7 | 51.7 |
| pulse45 ss_85C_1v62, taper at P/N 2.45 | 4 | -94.49 | 0.442 | 639.8 | 34.5 | 31.7 |
| pulse45 ss_m20C_1v62 | 4 | -73.97 | 1.876 | 4.0 | 55.6 | 1.8 |
| pulse35 ff_m20C_1v98 | 54 | +0.66 | 0.674 | 799.4 | 46.8 | 129.3 |
| pulse40 tt_27C_1v80 | 30 | +0.50 | 0.642 | 700.8 | 48.1 | 98.9 |

At ss_85C_1v62 the transmitter's code search keeps code 4 (D = 108 ps), one step faster than the
block bench's code 5. At code 4 the block bench already fails: lo_b at 38%, the nfet gate high 88% of
the time, shortest half at out 92 ps but with the nfet driver fighting the pfet; at code 5 it passes
(lo_b 42%, duty at out 52.8%, shortest half 104 ps). The margin at ss_85C is one code step.
With the taper at P/N 2.45 the block bench holds at codes 4 and 5, yet the transmitter still misses:
the load swings only 0.15 to 0.18 V peak to peak for the first 1.2 ns of the envelopes, 0.56 V in the
next 1.5 ns, and then sits 0.155 V off its mean for 2.5 ns after the last envelope falls (the
spectrum peaks near 0.25 GHz). The tail fits a driver left enabled after the ring rests with lo_b
low, until clr (several hundred picoseconds behind env, longer at ss_85C) clears the flops; the weak
start is not explained yet. Both need the transmitter's own waveforms at the slice, not yet looked at.

## On the extracted ring

The drawn ring now runs extracted in sum_swing and in the transmitter, and its phases carry about
73 fF of wiring each. The code search of sum_swing keeps code 3 at both ss corners (D = 110 ps at
ss_85C_1v62, 112 ps at ss_m20C_1v62), code 26 at tt and code 50 at ff. The design as built gives
(`signoff sim signoff/sum_block.toml sum_swing`, sum block as schematic; the tt and ff columns are
from the project's full sign-off run of the same files):

| figure | ss_85C_1v62 | ss_m20C_1v62 | tt_27C_1v80 | ff_m20C_1v98 |
|---|---|---|---|---|
| swing_mv | 328 | 1.4 | 715 | 838 |
| maj duty (%) | 51.1 | 52.0 | 46.9 | 44.9 |
| lo_b duty (%) | 56.0 | 89.6 | 46.8 | 42.8 |
| gate_p duty (high = off, %) | no edge | no edge | 37.3 | 44.6 |
| gate_n duty (high = on, %) | 20.1 | no edge | 51.1 | 56.6 |
| out duty (%), shortest half (D) | 79.7, 0.22 | none | 54.0, 0.90 | 49.8, 0.99 |

On the real phases the majority node is at 51 to 52% at both ss corners, so the whole loss is in the
taper and the predrivers. Both ss corners now drift the same way (lo_b above 50%), and at
ss_m20C_1v62 the taper swallows most of the low half. At ss_85C_1v62 the pfet driver gates show no
edge in the window, so the 328 mV comes from the nfets alone. For a gate without an edge the
bench's measure fails, and the row then reads as not measured at both ss corners, although
swing_mv is printed.

The taper nodes of the design as built, from the sum_swing deck with the code held at 3 and t1 to t5
saved as well (ngspice run by hand; duty over the window with all four slices on, and the highest
level reached):

| node | ss_85C_1v62 duty (%), top (V) | ss_m20C_1v62 duty (%), top (V) |
|---|---|---|
| maj | 50.9, 1.52 | 51.9, 1.55 |
| t1 | 47.5, 1.55 | 40.4, 1.43 |
| t2 | 52.1, 1.64 | 58.6, 1.73 |
| t3 | 45.1, 1.62 | 25.7, 1.51 |
| t4 | 54.4, 1.71 | 77.1, 1.75 |
| t5 | 43.6, 1.66 | 10.3, 1.50 |
| lo_b | 56.5, 1.66 | 89.7, 1.74 |
| gate_p (slice 0) | held low (-0.03 to 0.02 V) | held high |
| gate_n (slice 0) | 17.9 | held low |

At ss_85C_1v62 the error grows by about 2 points every two stages. At ss_m20C_1v62 the first
inverter already misses the rail and the error grows from 10 points at t1 to 24 at t3 and 40 at t5,
alternating in sign, so a change of P/N ratio cannot hold it there. Note that at ss_85C_1v62 gate_p is held low, so the pfet
drivers stay on for the whole pulse while the nfet drivers pulse at 18%, and the two drivers of
every slice conduct together for much of each cycle.

In the whole transmitter (`signoff sim signoff/ludpulse.toml pulse45`, ring extracted):

| run | code | centre_error_pct | bw_ghz | swing_mv | duty_pct | min_half_ps |
|---|---|---|---|---|---|---|
| pulse45 ss_85C_1v62 | 3 | -96.87 | 0.228 | 365.0 | 30.9 | 56.2 |
| pulse45 ss_m20C_1v62 | 2 | -72.13 | 2.107 | 4.2 | 66.5 | 55.7 |
| pulse40 tt_27C_1v80 | 34 | -0.34 | 0.681 | 700.5 | 51.6 | 111.3 |

## Attempt 10, cross-coupled complementary taper

A second majority gate on the other polarity of each squared phase feeds a second six-inverter
chain, and small inverters (a quarter of each stage, 0.42 um nfet at the least) couple the two
chains at every stage. The gate was tried in four forms, partly on a deck of the combiner alone
(not kept) driven by three 1.62 V phases 120 degrees apart at 1.5 GHz with 150 ps edges, and partly
in sum_swing on the extracted ring (code 3). The combiner deck gives maj 35 to 54% where the ring's own phases
give 51 to 52%, so its duties are only a relative guide. None of them gave a carrier at lo_b.

- **NAND2 into NAND3 on pa_q, pb_q and pc_q, coupled at maj as well.** In sum_swing majc never rose
  above 0.33 V (ss_85C) or 0.24 V (ss_m20C), and the coupled chains latched from the first stage on:
  t1 to lo_b and c1 to lo sat at the rails for the whole pulse, swing 0.4 and 1.3 mV.
- **The same without coupling at maj, NAND2s at full and at half size** (sum_swing, ss_m20C_1v62).
  majc stayed below 0.74 and 0.47 V. The squared phases one stage earlier (pa_q, 1.2/2.8 um driving
  pa_s and the second gate) have slow edges, so the two-phase windows of the second gate are only
  about 60 ps wide and its pull-up never completes.
- **The pa_q inverter raised to 2.4/5.6 um** (combiner deck). At ss_m20C both gates toggle, but
  maj and majc are not complements: each NAND-NAND majority is high for the union of the two-phase
  windows, which shrink with slow edges, so maj sits at 39% and majc at 34%, and the two are on the
  same side of mid-rail for up to 74 ps (102 ps at ss_85C, where majc stays below 0.79 V). The
  couplers fight for that long at t1 (98 ps at ss_m20C, 14 ps at ss_85C) and the chains latch from
  t2 on.
- **Dual NOR2 into NOR3 on pa_q.** Its low time comes from the same windows as the high time of maj,
  so the duty errors should cancel (combiner deck). With series NOR2 pfets of 5 and 10 um the NOR2
  outputs reach only 1.3 to 1.46 V. With 5 um pfets majc stays high at ss_m20C; with 10 um it swings
  0.08 to 1.22 V at ss_m20C and stays below 0.73 V at ss_85C. maj and majc still overlap by 54 to
  108 ps.

The overlap rule (no node driven both ways for more than 10 ps) cannot be met until the two
majority outputs are complements within a few picoseconds. That needs a complement generator with
the same topology and the same input edges as maj, which the present squaring chain does not give,
because each polarity of a phase sits one inverter apart and the two have different loads.

## Attempt 11, four-stage taper

Fewer stages between maj and lo_b: three inverters at a fan-out near 2.1 (1.1, 2.3 and 4.9 um nfets,
P/N 2.45) and the present last stage, in sum_swing on the extracted ring at code 3. It is worse than
the six-stage taper at both ss corners:

| node | ss_85C_1v62 duty (%), low to high (V) | ss_m20C_1v62 duty (%), low to high (V) |
|---|---|---|
| maj | 50.9, 0.08 to 1.53 | 51.9, 0.03 to 1.55 |
| t1 | 46.1, 0.03 to 1.48 | 36.1, -0.03 to 1.26 |
| t2 | 55.1 | 84.4, 0.57 to 1.72 |
| t3 | 28.7, shortest half 44 ps | no edge |
| lo_b | 90.2 | no edge |
| swing_mv | 0.4 | 1.3 |

The first inverter after maj already loses 16 points of duty at ss_m20C_1v62 and never comes within
0.36 V of the supply, so at a fan-out of 2.1 its rising edge does not finish in a half-cycle.
maj itself is not the cause, it rises in 54 ps and falls in 34 ps (20 to 80%) at ss_m20C_1v62 and in
53 and 45 ps at ss_85C_1v62.

## Attempt 12, stronger NAND3 pull-down

The six-stage taper as built, with the nfets of the three rotated NAND3 stacks at 2 um instead of
1 um (sum_swing, extracted ring, code 3). maj no longer rises above 0.73 V at ss_85C_1v62 and 0.86 V
at ss_m20C_1v62, and nothing downstream toggles (swing 0.4 and 1.3 mV). We read this as a stack
still conducting while the pfet of the next pair pulls maj up, because the NAND2 outputs that gate
the stacks have slow edges. It was not looked at further.

## Why it misses

The two ss corners need the duty at lo_b on opposite sides (at least 42% at ss_85C, at most about 53%
at ss_m20C for the three-stage predrivers), and the six-stage taper moves it by 11 to 22 points
between them. The way out is a path whose duty does not depend on the P/N balance: the
cross-coupled complementary taper of the table above, fed by two majority gates on complementary
squared phases (both polarities of each phase at the same stage, which the phase inverters already
have one stage apart), or fewer stages from maj to the driver gates.

On the extracted ring the picture has changed. maj is at 51 to 52% at both ss corners, and both
corners now lose the carrier in the taper and the predrivers in the same direction (lo_b at 56% at
ss_85C_1v62 and 90% at ss_m20C_1v62). A cross-coupled pair of chains still looks like the right
path, but it needs a complement of maj made from the same edges with the same topology. Neither a
second NAND-NAND gate on pa_q nor its NOR-NOR dual gives that with the present squaring chain.
Not yet tried: a squaring stage that gives both polarities of each phase at the same depth and
from equal loads.


## Attempt 13, edge-combining slices on phase lines (built)

Attempts 1 to 12 all carried a 4.5 GHz square wave through a chain of 8 to 12 gates, and at the ss
corners such a chain does not hold its duty. A bare chain of inverters at a fan-out of 1.6 and a P/N
ratio of 3, driven at 4.5 GHz with 40 ps edges (deck not kept, run by hand), shows it:

| input duty | ss_85C_1v62, duty after 1, 2, 3, 4 stages (%) | ss_m20C_1v62 (%) |
|---|---|---|
| 50 | 47.1, 54.2, 45.9, 54.9 | 49.4, 46.9, 49.7, 46.5 |
| 42 | 34.0, 73.9, then no edge | 37.6, 60.1, 31.7, 71.2 |
| 58 | 59.3, 39.5, 63.6, 29.6 | 61.2, 30.9, 74.6, then no edge |

An error of 8 points grows by about half at every stage, because a short half-cycle no longer
reaches the rail and the next edge starts late. At a fan-out of 1.0 it still grows slowly (42% gave
38.8% after six stages at ss_85C_1v62). The balanced P/N ratio also moves with temperature: 2.45 at
ss_85C_1v62 and about 3.5 at ss_m20C_1v62. No sizing of a long chain can hold both ss corners.

The carrier is therefore no longer carried at 4.5 GHz at all. The combiner squares each ring phase
and drives three lines (`la`, `lb`, `lc`) to the four slices at the ring rate, where a chain settles
fully every half-period and its rise and fall errors cancel in pairs. Each slice has one pfet driver
for each carrier-high state of the ring (101, 011 and 110) and one nfet driver for each low state
(100, 001 and 010). A pfet driver's gate is a NAND3 of the two phases that are both high in its state
and its enable; an nfet driver's gate is a NAND3 of the two lines that are both high in its state and
its enable, with one inverter. Each driver edge is one line edge through two gates, and the D-wide
window passes only those two gates. Each enable is a pass-gate latch shut through its window and the
state before it, so an envelope edge settles a whole half-cycle before the window that it opens or
closes.

Sizing on the sum_swing deck (extracted ring, sum block on its schematic, code 3 at both ss corners,
26 at tt and 50 at ff, ngspice run by hand; overlap is the fraction of time that a pfet and an nfet
driver of slice 0 are both past mid-rail):

| variant | swing ss_85C / ss_m20C / tt / ff (mV) | duty at out ss_85C / ss_m20C / tt (%) | overlap ss_85C / tt |
|---|---|---|---|
| window NAND3 at 6 um (p) and 3 um (n), inverter 3/9 um | 247 / 515 / 714 / 868 | 62 / 40 / 39 | not measured |
| p 9 um, n 6 um, n pull-up 3 um | 545 / 651 / 728 / 870 | 47 / 45 / 47 | 0.49 / not measured |
| turn-on devices weakened for less overlap | 30 / 73 / 639 / not run | no carrier at ss | 0 / 0.10 |
| turn-off devices strengthened | 235 / 340 / 708 / 851 | 42 / 49 / 47 | 0 / 0.11 |
| as built: p 10/10 um, n 8/5 um, inverter 5/10 um, lines 12/32 um | 518 / 632 / 717 / 850 | 49 / 48 / 48 | 0.19 / 0.18 |

The windows pass at the ss corners only while both window gates keep their full drive, so the
overlap of a pfet and an nfet driver around each carrier edge is not traded away. At tt it is about
the same as that of the six-stage taper design it replaces (0.13 of the time past mid-rail in the
same deck).

## Attempt 14, the drawn sum block extracted, and driver sizes tried on its extracted netlist

The sum block was drawn as one strip of about 340 x 40 um: four slices in a row on the output spine,
the combiner in the middle and the output pair at the right end (layout/core.py). Inside each slice
the three lines and the three true phases run the whole slice length on tracks of their own, because
the six windows' gates are spread along it. Capacitance extraction (`signoff run
signoff/sum_block.toml`, 2026-12-20) gives 180 to 187 fF of wiring on each line against the 15 fF
the schematic had carried, 42 to 46 fF on each slice's true phase, 39 fF on each enable input, 15 fF
on each nfet window node and 334 fF on `out`.

The sum_swing row on the extracted sum block and extracted ring in that run:

| corner | swing (mV) | window widths (D) | duty at out (%) | shortest half-cycle (D) |
|---|---|---|---|---|
| ss_m20C_1v62 | 247 | 0 to 1.85 | 47.2 | 0.38 |
| ss_85C_1v62 | 402 | 0 to 1.63 | 54.6 | 0.34 |
| tt_27C_1v80 | 662 | 0.63 to 1.54 | 51.8 | 0.37 |
| ff_m20C_1v98 | 814 | 1.02 to 1.46 | 52.7 | 0.87 |

At ss_m20C_1v62 no nfet window opens in any slice: the window node falls only to 0.89 V. A rerun of
the tt deck with edge probes (ngspice by hand) put the combiner's delay from a ring phase to its line
at 286 to 306 ps, 2.6 to 2.8 D, with the `lc` path 20 ps slower than the `la` path, and the slices'
true-phase inverters at 87 ps behind their lines. The ring's own phases were spaced within 5 ps of
each other; the lines were 213 to 235 ps apart. The window widths at tt follow that skew (0.63 D for
the window of `la` and `lc`, 1.54 D for `lc` and `lb`).

We then scaled devices in the extracted netlist with `m` and reran the ss_m20C_1v62 deck (new wiring
of wider devices not included):

| variant | line duty (%) | swing (mV) | p windows, slice 0 (D) | n windows, slice 0 (D) |
|---|---|---|---|---|
| line drivers x2, second stage x2 | 44.6 | 237 | 1.54 / 1.61 / 1.85 | 0 / 0 / 0 |
| same and true-phase inverters x2 | 43.5 | 237 | 1.69 / 1.64 / 1.80 | 0 / 0 / 0 |
| line drivers x3 | 42.6 | 241 | 1.44 / 1.58 / 1.83 | 0 / 0 / 0 |
| line drivers x2, nfet window NAND3 x1.75 | 44.4 | 235 | 1.54 / 1.65 / 1.91 | 0 / 0 / 0 |
| same, line pfets x3 | 45.8 | 577 | 0.62 / 1.27 / 1.54 | 1.58 / 0.61 / 1.71 |
| same, second-stage nfets x1.2 | 48.1 | 408 | 0 / 0.93 / 1.22 | 1.82 / 1.60 / 1.93 |
| same, second-stage nfets x1.4 | 49.8 | 309 | 0 / 0.58 / 0.84 | 1.96 / 1.82 / 2.07 |
| same, second-stage nfets x2 | 53.0 | 236 | 0 / 0 / 0 | 2.19 / 2.14 / 2.29 |

A shift of the lines' duty by 2% moves a window by about half of D, and the skew between the three
line paths closes the window of `pa` and `pc` before the others are even. No driver size gave every
window at ss_m20C_1v62 a width near D; the best (577 mV) still had two windows at 0.6 D and the
shortest half-cycle at 0.12 D.

Why it misses: with 180 fF lines the carrier's timing rests on a 290 ps combiner path whose three
copies differ by 20 ps, and the slices' windows are the difference of two such paths. The schematic
had 15 fF lines, a path of about a third of that, and windows of 1.1 to 1.4 D. The lines also cost
energy: the whole transmitter drew 148 pJ a pulse at tt with the drawn sum block extracted (`signoff
sim signoff/ludpulse.toml energy --corner tt_27C_1v80`, 2026-12-20) against 117 pJ on its
schematic. The next attempt has to shorten the lines, not strengthen them: slices placed around the
combiner so that the lines run a few tens of microns, the three line paths drawn alike, and each
slice's windows grouped by the lines they use.

## Attempt 15, short switched wiring in the drawn sum block

The floorplan stays one strip of four slices on the output spine with the combiner in the middle
gap and the output pair at the right end, but the switched nets are drawn differently
(layout/core.py):

- Each line and each slice's true phase has a met3 track of its own between the two out rails. The
  six tracks (`ta`, `la`, `tb`, `lb`, `tc`, `lc`) are spread evenly there, with a pitch left to each
  rail, so every line has two neighbours at the same distance.
- In a slice a line or true phase is met1 only across the group that uses it (one window, or the
  true-phase inverters), and each group reaches the net's met3 track with a met2 vertical of its own.
  These gate clusters share channel tracks only with each other.
- The met4 tree of equal branches is gone. A met3 line of 300 um has a few ohms of resistance, so
  the branch lengths never mattered, and each line now runs the whole row on met3 from the combiner's
  output.
- The output pair is drawn in 9 um fingers (diode pfet, 24 fingers) and 6 um fingers (switch pfet,
  12 fingers), the same widths as before. Its 13.5 um diode fingers had set the distance between the
  slices' rows, 28.9 um, and every vertical crossed it. The distance is now 24.4 um.
- The combiner's line drivers are 18/48 um instead of 12/32 um (below).

Capacitance extraction (`signoff run signoff/sum_block.toml`, 2026-12-20) gives 125 to 126 fF of
wiring on each line (attempt 14: 181 to 187 fF), 28 to 32 fF on each slice's true phase (42 to
46 fF), 37 fF on each enable input (39 fF) and 339 fF on `out` (334 fF). The three lines now differ
by less than 1 fF. The block covers 11848 um2 (13099 um2 before the output pair was redrawn).

The sum_swing row on the extracted sum block and extracted ring in that run passes at all four
corners:

| corner | code | swing (mV) | window widths (D) | line duty (%) | duty at out (%) | shortest half-cycle (D) | overlap (ps) |
|---|---|---|---|---|---|---|---|
| ss_m20C_1v62 | 0 | 389 | 0.27 to 1.31 | 51.5 | 50.2 | 0.73 | 13 |
| ss_85C_1v62 | 1 | 363 | 0.48 to 1.50 | 54.2 | 46.9 | 0.76 | 14 |
| tt_27C_1v80 | 24 | 666 | 1.12 to 1.37 | 47.7 | 47.8 | 0.93 | 26 |
| ff_m20C_1v98 | 49 | 819 | 1.05 to 1.49 | 50.4 | 52.3 | 0.94 | 24 |

An earlier run of the same configuration, with the gate clusters and met3 tracks but the old output
pair and 12/32 um line drivers (lines at 131 to 139 fF), gave 215, 312, 658 and 817 mV in the same
corner order. At ss_m20C_1v62 no nfet window opened there, as in attempt 14.

We then ran ngspice by hand on edited copies of that run's ss decks, with the code fixed and the
newest extraction substituted, to see the edges. The phase-to-line delay was 337 to 370 ps at both ss
corners, and the three line paths now agreed within 5 ps. A line took 25 ps longer to rise after
its phase fell than to fall after its phase rose at ss_m20C_1v62, and 21 ps less at ss_85C_1v62, so
each nfet window lost about 0.2 D at the cold corner and each pfet window at the hot one. Widths were scaled with `m` in the
extracted netlist:

| variant | ss_m20C swing (mV) | ss_m20C windows (D) | ss_m20C rise minus fall (ps) | ss_85C swing (mV) |
|---|---|---|---|---|
| tracks a pitch apart, 12/32 um line drivers | 214 | 0 to 1.57 | +25 | 351 |
| line drivers x1.6 | 444 | 0.44 to 1.28 | +8 | 362 |
| line drivers x2 | 392 | 0.61 to 1.52 | +2 | not run |
| second stage x0.6 | 126 | 0 to 1.15 | +9 | not run |

A stronger last stage pulls the line's rise and fall together at ss_m20C_1v62, but not at
ss_85C_1v62, where the line still rises 25 ps early. We drew 1.5 times the old line drivers, a size
that keeps the combiner in its gap. In the probes of the drawn version the per-window figures show
where the margin is thin. At ss_m20C_1v62 the window of state 010 (`nac`, opened by `pc` falling and
shut by `pa` rising) is the shortest in every slice, 0.27 to 0.42 D, while the other two nfet
windows are 0.35 to 1.12 D. At ss_85C_1v62 the pfet windows are 0.48 to 0.83 D. In most windows
slice 3 is 0.1 to 0.27 D shorter than the other three at both ss corners, with the same extracted
loads as the others. That was not traced.

What still misses in this attempt:

- The window widths at the ss corners are outside the 0.7 to 1.6 D we aim for, and the shortest
  half-cycle at out is 0.73 and 0.76 D there against 0.8. The swing row passes with 21% to spare at
  ss_85C_1v62.
- The whole transmitter draws 144.6 pJ a pulse at tt with the drawn sum block, ring and counter
  stage extracted (`signoff sim signoff/ludpulse.toml energy --corner tt_27C_1v80`, 2026-12-20),
  against the 120 pJ limit and 148 pJ in attempt 14.

Why the energy misses: about 340 fF of line and true-phase wiring came off, and the wider line
drivers put back roughly 150 fF of gate and junction (an estimate at 1.5 fF per um of gate and
0.9 fF per um of junction). That took 3.4 pJ off a pulse. From the extracted netlist the sum block
switches about 3.7 pF every ring period by the same estimate, and only about 1.1 pF of it is wiring.
Each line, and each true phase over the four slices, carries about 0.43 pF with its gates, and the
hold gates and latch clocks about 0.6 pF in all. A hand-run copy of the tt sum_swing deck of that run, with a 0 V
source in the sum block's supply (code 24, extracted), puts the sum block at 10.9 pJ a ring period
while the ring runs with every slice off, of which 1.4 pJ is the output pair's rest current, and at
23.7 pJ with all four slices on. With every slice off the block therefore switches about 2.9 pF a
ring period, less than the estimate but of the same order. The 25 pJ still missing is about seven
times what this attempt saved, so shorter wiring alone cannot close it. Most of the rest is the window gates, which the phases
switch every ring period in all four slices whether a slice is enabled or not. The next step is a
slice whose phase-driven gates stop while its envelope is off, which needs an enable settled a whole
ring period ahead, or a smaller set of window gates shared by the four slices. We did not run
pulse45, because the energy row was not met.

## Attempt 16, enable latches that store on a small inverter (built)

Probes of the whole transmitter's pulse decks (ngspice by hand on copies of the pulse35 deck at tt
and the pulse45 deck at ss_m20C_1v62 of `signoff sim signoff/ludpulse.toml`, 2026-12-20) showed that
the slices' enables, not their windows, broke the first envelope steps. Each window's latch was a
0.84 um pass gate straight onto its NAND3's 14 um enable device, fed from a 1.5/4 um inverter on
37 fF of slice wiring, and the envelope complements came from 0.84/1.68 um inverters. An enable rose
570 ps after `env0` at tt and about 780 ps after it at ss_m20C_1v62, and ramped across several
windows, so windows opened part-way. The sum block's own bench drives its envelopes from kit
buffers and holds them, so it never showed this.

Scaled by hand in the extracted netlist (pulse45 deck, ss_m20C_1v62, code 0):

| variant | centre error (%) | swing (mV) | duty (%) | shortest half-cycle (D) |
|---|---|---|---|---|
| before this attempt (ring phase tracks already rotated) | +7.8 | 141 | 67.8 | 0.35 |
| envelope complements x4 | +8.0 | 116 | 63.9 | 0.40 |
| envelope complements x4, slice enable inverter x2.5, pass gates x3, latch clocks x2 | +0.41 | 167 | 63.9 | 0.38 |
| envelope complements x4, slice enable inverter x2.5, each latch storing on a 0.42/0.84 um inverter that drives the NAND3 enable through a 1.5/3.5 um inverter | +0.28 | 306 | 61.4 | 0.25 |

The last variant was built (spice/pp_slice.sp, layout/core.py, spice/envelope.sp). The sum block
stays clean in DRC and LVS and passes its row (`signoff run signoff/sum_block.toml`, 2026-12-20:
336, 359, 656 and 809 mV at ss_m20C_1v62, ss_85C_1v62, tt and ff_m20C_1v98; window widths 0.26 to
1.30 D at ss_m20C_1v62 and 0.42 to 1.58 D at ss_85C_1v62). In run `ludpulse3` of the whole
transmitter (2026-12-20, ring, counter stage and sum block extracted):

- function is met at every corner (4 symbols at ss_m20C_1v62 in run `ludpulse2`);
- swing_4g0 is met at every corner, and centre_4g5 and bandwidth_4g5 at ss_m20C_1v62;
- carrier_half_cycle_3g5 is met at tt and ff_m20C_1v98 (0.88 and 0.89 D, against 0.24 and 0.12 D);
- the ss_85C_1v62 carriers at 4.0 and 4.5 GHz still break up (centre -94%), with a duty of 34.5 and
  35.9% at `out`, and swing_4g5 is 212 mV at ss_m20C_1v62;
- carrier_half_cycle_4g5 fell to 0.14 D at ff_m20C_1v98 and 0.799 D at tt (0.87 and 0.86 D in run
  `ludpulse2`).

The ff figure comes from a race that the slow enable had hidden. In a probe of the ff deck the
envelope edge reached the latch of window `pca` just as it shut, the storage node was left at
1.55 V of 1.98 V, and the enable ramped over about 130 ps into the window.

## Attempt 17, a keeper on each storage node (hand experiment, not built)

A weak inverter from each latch's inverted node back to its storage node should restore a partial
level. We added it to the extracted netlist and reran the four pulse decks of run `ludpulse3`:

| keeper | tt 4.5 GHz | ff_m20C_1v98 4.5 GHz | ss_m20C_1v62 4.5 GHz | ss_85C_1v62 4.0 GHz |
|---|---|---|---|---|
| none (as built) | 601 mV, 0.80 D | 780 mV, 0.045 D | 211 mV, 0.34 D | 380 mV, centre -94% |
| 0.42 um pfet, two 0.42 um nfets in series | 47 mV | 458 mV, 0.54 D | 24 mV | no carrier |
| two 0.42 um pfets and two 0.42 um nfets in series, pass gates 1.5 um | 456 mV, 0.83 D | 763 mV, 0.71 D | 24 mV | 287 mV, centre -94% |

(The figures of the first row come from the same hand runs, so the ff half-cycle differs a little
from the bench's 0.14 D.) Against the 0.84 um pass gates a keeper holds the storage node near
mid-rail while the latch is open, most of all at ss_m20C_1v62, where the slices then never turn on.
It was not built. A latch that restores partial levels needs the pass gates and the latch clocks
sized with it, which costs energy in every window of every slice.

## Attempt 18, a clocked feedback on each storage node (hand experiment, not built)

A static latch instead of a keeper: an inverter from each latch's inverted node drives a
transmission gate back onto its storage node, on only while the latch is shut, so it never fights
the pass gate. Added to the extracted netlist of run `ludpulse3` (0.42 um devices) and rerun by hand:

| deck | as built | with the clocked feedback |
|---|---|---|
| pulse45 ff_m20C_1v98, code 49 | 780 mV, 0.045 D | 780 mV, 0.12 D |
| pulse45 tt, code 23 | 601 mV, 0.80 D, duty 45.7% | 544 mV, 0.74 D, duty 42.3% |
| pulse45 ss_m20C_1v62, code 0 | 211 mV, 0.34 D | 211 mV, 0.43 D |
| pulse40 ss_85C_1v62, code 6 | 380 mV, centre -94% | 390 mV, centre -94% |

The short half-cycle at ff stays, so the part-way storage node is not its only cause, and tt gets
worse. It was not built. What sets the ff runt was not traced further.
