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

## Why it misses

The two ss corners need the duty at lo_b on opposite sides (at least 42% at ss_85C, at most about 53%
at ss_m20C for the three-stage predrivers), and the six-stage taper moves it by 11 to 22 points
between them. The way out is a path whose duty does not depend on the P/N balance: the
cross-coupled complementary taper of the table above, fed by two majority gates on complementary
squared phases (both polarities of each phase at the same stage, which the phase inverters already
have one stage apart), or fewer stages from maj to the driver gates.
