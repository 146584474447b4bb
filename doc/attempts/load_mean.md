# Load's mean through the pulse (centre and bandwidth on the whole -10 dB band)

Once the centre and bandwidth are taken on every frequency within 10 dB of the spectral peak, against
the load's level just before the pulse, the 3.5 GHz pulse misses at both ss corners and sits on the
limit at tt. The load's mean falls by 27 to 42 mV for the length of the envelope, and that baseband
pulse rises to within 2 dB of the carrier at the ss corners.

Unless a line names a signoff run, the figures below come from ngspice run by hand on copies of the
pulse35 decks that `signoff sim signoff/ludpulse.toml pulse35` wrote on 2026-12-21 (ring, counter stage
and sum block extracted), with device widths scaled in the extracted sum block. Each row is the pulse
on the corner's code: 11 at ss_m20C_1v62, 12 at ss_85C_1v62, 39 at tt_27C_1v80 and 58 at
ff_m20C_1v98. "Mean" is the load's mean from the first to the last envelope edge against its level
before the pulse, "low" is the largest level below 1 GHz against the peak, and "second" the largest
level within 0.5 GHz of twice the carrier.

| design | ss_m20C mean, low, second | ss_85C mean, low | tt mean, low | ff mean, low | swing ss_m20C / tt (mV) |
|---|---|---|---|---|---|
| as drawn before | -42.4 mV, -1.6 dB, -19.4 dB | -35.9 mV, -1.8 dB | -27.1 mV, -9.9 dB | -10.8 mV, -17.8 dB | 463 / 673 |

## What it is not

- Supply droop. The macro's supply stays within 10 mV of its level before the pulse at ss_m20C_1v62
  while `out` falls by 90 mV.
- The output pair. With the pair replaced by a linear 228 ohm to its own rest level (a diagnosis
  only), ss_m20C_1v62 gives the same -43 mV, so the pair's rectification plays no part.

The cause is the drivers. At tt the load swings +280 / -380 mV and at ss_m20C_1v62 +180 / -280 mV
around its rest level, so the nfet drivers take more charge in their windows than the pfet drivers
give in theirs. At ss_m20C_1v62 the nfet windows are also 191 ps wide at mid-rail against 158 ps for
the pfet windows (170 and 172 ps at tt).

## Attempts

1. **Series capacitor between the slices and `out`.** The slices drive their own node, which reaches
   `out` through an ideal 4 or 8 pF and is tied to `out` through a switch while every envelope is
   low. The node was meant to settle where the two drivers' charges match. It does not settle within
   the pulse, because the drivers act as current sources over a few hundred millivolts.

   | capacitor | ss_m20C mean, low, swing | tt mean, low, swing |
   |---|---|---|
   | 4 pF | -22.5 mV, -6.3 dB, 365 mV | -12.7 mV, -15.1 dB, 584 mV |
   | 8 pF | -31.5 mV, -3.8 dB, 419 mV | -18.3 mV, -12.7 dB, 628 mV |

   It halves the shift at 4 pF and costs 13 to 21% of the swing and a capacitor of about 2000 um2.
   Not built.
2. **Wider pfet drivers.** The pfet driver's gate comes straight from its NAND3, so a wider driver
   slows its own gate, and that matters most at the ss corners.

   | pfet driver | ss_m20C mean, low | ss_85C mean, low | tt mean, low | ff mean, low |
   |---|---|---|---|---|
   | 1.3 times | not run | not run | -9.7 mV, -18.3 dB | +15.6 mV, -19.1 dB |
   | 1.5 times | -32.2 mV, -5.1 dB | -28.5 mV, -4.7 dB | +0.9 mV, -21.8 dB | +31.7 mV, -14.9 dB |
   | 2 times | -27.1 mV, -7.3 dB | -26.5 mV, -5.4 dB | +24.8 mV, -14.5 dB | not run |

   tt balances at 1.5 times, but ff overshoots and the ss corners hardly move. Adding 1.5 and 2 times
   the pfet windows' NAND3 stacks to the 1.5-times driver gave -26.6 and -28.6 mV at ss_m20C_1v62.
3. **Shorter nfet windows.** Wider shut pfets in the nfet windows' NAND3s (1.6 to 3.3 times) and a
   weaker pull-up in the nfet gate inverter end the nfet windows earlier, most at the cold corner.
   They pull the ss corners in, but beyond about 2 times they leave both drivers off for part of each
   low half-cycle, and the second harmonic rises into the band.

   | variant | ss_m20C mean, low, second | ss_85C mean, low | tt mean, low | ff mean, low |
   |---|---|---|---|---|
   | shut pfets 2 times | -20.2 mV, -7.5 dB, -12.0 dB | not run | not run | not run |
   | pfet driver 1.3, shut pfets 1.6 | -19.6 mV, -8.9 dB, -14.6 dB | not run | +4.3 mV, -22.4 dB | not run |
   | pfet driver 1.3, shut pfets 2.5 | -7.6 mV, -16.5 dB, -9.9 dB | not run | +14.7 mV, -16.3 dB | +35.8 mV, -12.2 dB |
   | pfet driver 0.8, shut pfets 3.3 | -11.1 mV, -10.8 dB, -8.2 dB | -14.3 mV, -8.0 dB | -9.1 mV, -18.0 dB | -4.3 mV, -20.2 dB |

   The last two take the band to the second harmonic at ss (to 7.0 and 7.2 GHz).
4. **The drawn block with wider pfet drivers and window stacks.** Seven sets of sizes were drawn
   (DRC and LVS clean) and run through `signoff sim signoff/ludpulse.toml pulse35` and `pulse45`
   with the block extracted, on 2026-12-21. Each cell gives the centre error and the level below
   1 GHz; the last columns give the 4.5 GHz swing at ss_m20C_1v62 in the transmitter and the
   sum_swing row of the block's own bench there (`signoff sim signoff/sum_block.toml sum_swing`).

   | pfet driver, pfet NAND3 stack, nfet shut pfet (um) | 3.5 GHz tt | 3.5 GHz ff_m20C | 3.5 GHz ss_m20C | 4.5 GHz tt | 4.5 GHz ff_m20C | 4.5 GHz swing, sum_swing at ss_m20C |
   |---|---|---|---|---|---|---|
   | 20, 14, 5 (before) | -3.6% on code 40, -11.5 dB | -0.59%, -17.8 dB | -44.9%, -1.6 dB | -45.2%, -6.6 dB | -1.6%, -16.8 dB | 212 mV, 336 mV |
   | 25, 21, 8 | -0.75%, -22.8 dB | -0.76%, -13.2 dB | -3.0%, -10.2 dB | +0.51%, -18.2 dB | -44.5%, -8.3 dB | 134 mV, not run |
   | 20, 21, 8 | -0.64%, -19.6 dB | -0.66%, -18.7 dB | -45.0%, -6.4 dB | -0.61%, -12.4 dB | +1.59%, -15.8 dB | 137 mV, not run |
   | 22.5, 16, 8 | -0.55%, -22.3 dB | -0.60%, -19.2 dB | -44.9%, -6.9 dB | -0.37%, -15.9 dB | +1.67%, -17.2 dB | 120 mV, 197 mV |
   | 25, 14, 5 | -0.65%, -15.8 dB | -0.68%, -19.0 dB | not run | -0.50%, -10.5 dB | +1.57%, -26.0 dB | 197 mV, not run |
   | 25, 16, 5 | -0.68%, -17.5 dB | -0.71%, -18.8 dB | -45.0%, -3.7 dB | -0.54%, -11.2 dB | +1.52%, -20.5 dB | 201 mV, 333 mV |
   | 30, 16, 5 | -0.77%, -21.8 dB | -0.79%, -13.7 dB | -45.0%, -5.5 dB | -0.66%, -16.8 dB | +1.38%, -11.9 dB | 187 mV, 319 mV |

   The drawn block's wider devices carry their own wiring, so the drawn figures sit below the hand
   runs. The 8 um shut pfets close one nfet window entirely at ss_m20C_1v62 in the block's own bench,
   where the row held before, so they stay at 5 um. Without them a wider pfet driver trades tt
   against ff_m20C_1v98, and 28 um (built, figures in the README) lies between the last two rows.
   Both ss corners still miss.

5. **pfet driver gates from a NOR3 of the lines and an inverter** (hand runs, not built). Each
   pfet window's NAND3 was left in place, and its driver's gate was taken instead from an inverter
   after a NOR3 of the window's two lines and the latch's store_b node, the mirror of the nfet
   path. The added devices were schematic devices without wiring, in the extracted netlist of the
   built block (pulse35 decks of run ludpulse6).

   | NOR3 pfets, nfets, inverter (um) | ss_m20C mean, low | ss_85C mean, low | tt mean, low | ff mean, low |
   |---|---|---|---|---|
   | 16, 3, 10/10 | -49.1 mV, 0 dB, 279 mV swing | -61.5 mV, 0 dB | -36.5 mV, -7.9 dB | 0.0 mV, -21.1 dB |
   | 40, 3, 10/10 | +9.7 mV, 0 dB, 172 mV swing, duty 11% | not run | not run | +50.9 mV, -6.1 dB |

   A three-pfet stack on the lines is too slow at 16 um and loads the lines past the carrier at
   40 um, so this form moves the ss corners the wrong way or loses the carrier there.

## Why it stops there

The shift spreads over 7% of the swing from ss to ff (-9% at both ss corners, -4% at tt, -1.4% at
ff before the change), and every size that moves it moves ff at least as far as ss, except the nfet
windows' shut pfets, which move ss about three times as far as ff but cost the second harmonic. A
balance that holds at every corner needs a driver pair whose charges follow each other over the
corners. A pfet driver gate restored by an inverter, as the nfet drivers' are, would need its own
gate on the lines that is no slower than the nfet windows' NAND3, which attempt 5 did not find.

## Fast transistors at 1.98 V and 85 C

With ff_85C_1v98 among the corners (fast transistors at 1.98 V and 85 C, low passives), the built
block misses there: `signoff sim signoff/ludpulse.toml pulse45 --corner ff_85C_1v98` (2026-12-21,
ring, counter stage and sum block extracted) gives -45.1% and a band of 0 to 4.95 GHz on code 45,
with the load's mean 39 mV above its rest level through the pulse and its lobe 7.9 dB under the
carrier. pulse35 and pulse40 hold there at Start 1, 10.3 and 10.6 dB down.

The cause is the drivers' currents. An operating point of one 8 um nfet driver (Vgs = vdd, Vds =
vdd/2) against one 28 um pfet driver (Vsg = vdd, Vsd = vdd/2), hand decks on the kit's models:

| corner | nfet driver (mA) | pfet driver (mA) | pfet over nfet, against tt |
|---|---|---|---|
| tt_27C_1v80 | 3.61 | 4.27 | 1.00 |
| ss_85C_1v62 | 2.48 | 3.02 | 1.03 |
| ss_m20C_1v62 | 2.79 | 2.57 | 0.78 |
| ff_m20C_1v98 | 5.43 | 5.76 | 0.90 |
| ff_85C_1v98 | 4.17 | 5.72 | 1.16 |

From -20 to 85 C at ff the nfet driver loses 23% of its current and the pfet driver under 1%. The
same sweep at gate lengths of 0.16 to 0.3 um gives the nfet a loss of 13 to 21% and the pfet a gain
of up to 2%, so no
choice of length or threshold flavour (nfet_01v8_lvt loses 16%, pfet_01v8_hvt gains 3%) makes the
two follow each other.

Unless a line names a signoff run, the figures below are ngspice runs by hand of single pulses on
copies of the pulse35 and pulse45 decks of 2026-12-21 (ring, counter stage and sum block extracted),
with device widths scaled in the extracted sum block and no wiring changed. Each cell gives the load's
mean against its rest level and the level below 1 GHz against the peak. The 4.5 GHz code is 46 at
ff_85C_1v98, 48 at ff_m20C_1v98, 23 at tt and 0 at ss_m20C_1v62 (where the swing is given); the 3.5
GHz code is 12 at ss_85C_1v62 and 11 at ss_m20C_1v62.

6. **One size at a time.** Each lever scaled alone:

   | lever | 4.5 GHz ff_85C | 4.5 GHz ff_m20C | 4.5 GHz tt | 4.5 GHz swing ss_m20C | 3.5 GHz ss_85C | 3.5 GHz ss_m20C |
   |---|---|---|---|---|---|---|
   | as built | +39.2 mV, -7.9 dB | +20.7 mV, -14.3 dB | -15.3 mV, -14.7 dB | 209 mV | -29.1 mV, -4.7 dB | -33.3 mV, -4.6 dB |
   | pfet drivers 1.15 times | +55.8, -5.4 | +39.0, -9.7 | -7.0, -19.8 | 200 | not run | not run |
   | pfet drivers 0.8 times | +14.4, -15.1 | -6.2, -22.7 | -27.5, -8.5 | 218 | -33.9, -2.8 | -39.3, -2.5 |
   | nfet drivers at 0.16 um, 1.045 times wider | +37.4, -8.4 | +31.6, -10.6 | -14.4, -15.2 | 204 | -27.8, -5.0 | -33.7, -4.6 |
   | pfet window stacks 0.6 times | +16.4, -16.4 | +4.3, -25.0 | -26.1, -9.2 | 177 | not run | not run |
   | pfet windows' shut pfets 0.6 times | +59.8, -3.2 | +38.2, -8.3 | -0.8, -22.4 | 235 | -18.3, -8.9 | -26.1, -7.3 |
   | pfet windows' shut pfets 1.6 times | +27.3, -11.2 | +10.0, -21.0 | -27.2, -9.3 | 174 | not run | not run |
   | nfet windows' shut pfets 2 times | +56.3, -4.0 | +42.8, -7.6 | +9.4, -14.6 | 101 | not run | not run |
   | nfet window stacks 0.7 times | +59.5, -4.0 | +36.2, -9.6 | +8.0, -17.2 | 84 | -11.2, -12.8 | -15.2, -11.6 |
   | nfet gate pull-up 0.5 times | +60.8, -3.8 | +48.4, -6.9 | +10.0, -15.4 | 139 | not run | not run |
   | nfet gate pull-down 1.6 times | +47.4, -6.2 | +27.8, -11.9 | -4.0, -21.3 | 91 | -20.5, -7.5 | -25.9, -6.9 |
   | nfet drivers 0.85 times | +50.8, -5.1 | +35.8, -9.2 | -3.4, -22.2 | 197 | not run | not run |
   | true-phase nfets 2 times | +8.5, -22.3 | -10.6, -20.8 | -42.2, -4.9 | 117 | not run | not run |
   | true-phase pfets 1.5 times | +59.4, -4.0 | +41.6, -7.9 | +12.7, -14.1 | 273 | -9.7, -15.9 | -14.3, -13.5 |

   Every lever but the nfet drivers' length moves both fast corners by nearly the same amount, so
   the 18 mV between ff_m20C_1v98 and ff_85C_1v98 stays. The pfet drivers move the fast corners
   about twice as far as tt. Only the true-phase pfets, the nfet window stacks and the pfet windows'
   shut pfets move the ss corners far, and the last two of those lose the 4.5 GHz windows at
   ss_m20C_1v62.
7. **Narrower pfet drivers with wider true-phase pfets, drawn.** From combinations of the levers
   above by hand, the block was drawn with pfet drivers of 18.9 um (from 28), true-phase pfets of
   16.5 um (from 11) and pfet windows' shut pfets of 9 um (from 10), DRC and LVS clean, and run
   through `signoff sim` (pulse35, pulse40 and pulse45 at the five corners, sum_block at its four).
   - ff_85C_1v98 held on all three codes, 18.1, 18.5 and 12.9 dB down, and tt and ff_m20C_1v98
     kept every pulse row, 14.0 dB down at worst.
   - At ss_85C_1v62 the 4.5 GHz swing rose from 232 to 345 mV and the carrier duty came within 42
     to 58% on all three codes. At ss_m20C_1v62 the 4.0 GHz pulse was met (+0.88%, 0.83 GHz).
   - But the block's own sum_swing row fell from 342 to 232 mV at ss_m20C_1v62, where two of each
     slice's nfet windows never opened on the 4.5 GHz code, and in the transmitter that code's pulse
     went from -21.2% to -47.5% there. Not kept.
8. **Stronger lines as well, drawn.** The lines' last inverters went from 18 and 48 um to 24 and 63
   um, the true-phase pfets to 22 um and the pfet drivers to 17.5 um, DRC and LVS clean, with the
   same runs. sum_block was SIGNOFF PASS with sum_swing at 496 mV at worst, the 4.5 GHz swing at
   ss_m20C_1v62 rose to 436 mV, and ff_85C_1v98 held on all three codes (10.4 dB down at 4.5 GHz).
   But the shortest half-cycle at ff_m20C_1v98 fell from 0.87 to 0.79 D on the 3.5 and 4.0 GHz codes
   (carrier_half_cycle rows that held), the slices' driver overlap grew from 13 to 30 ps to 39 to 54
   ps, and the 4.5 GHz pulse at ss_m20C_1v62 went from -21.2% to -30.7% and its duty from 40.0 to
   36.0%. Hand runs of smaller steps from there (true-phase pfets 0.9 times, pfet windows' shut
   pfets 1.11 times) left the half-cycle at 0.79 to 0.80 D. Not kept.

The block stays as built (28 um pfet drivers). ff_85C_1v98 misses centre_4g5, bandwidth_4g5 and
carrier_half_cycle_4g5 in signoff/pending, with the best figure of attempt 8 beside them. A balance
that holds from ff_m20C_1v98 to ff_85C_1v98 needs pull-up and pull-down currents that follow each
other over temperature, which the kit's 1.8 V devices at these gate drives do not give; a mean held
by feedback at frequencies under the carrier, without loading the 50 ohm match at the carrier, is
the next thing to try and was not built.
