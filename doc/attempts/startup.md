# Carrier settling after enable (startup.settle_periods, at most 3 periods)

The startup bench counts the carrier periods from `run` until every later period lies within 2% of
the median one. The periods are taken from the three phase lines, every second line edge, over a
long pulse (Stop = 12) on the 4.0 GHz code. The first period after `run` is always long (37% at tt,
82% at ss_85C_1v62), because the ring starts from rest, and the row allows for it. What misses is
later: the periods repeat a pattern over each ring period, one of every three short by 1.5 to 2%,
so that the supply's slow droop and recovery during the pulse push single periods past 2% until
the end.

## Where the pattern comes from

With the ring as drawn for run `ludpulse2` the three ring stages were not alike. We ran copies of
the tt deck of `signoff sim signoff/ludpulse.toml startup` (2026-12-20) by hand (code 33, edges at
mid-rail, 5 to 7 ns):

| edge interval at tt (ps) | pb+ to pc- | pc- to pa+ | pa+ to pb- | pb- to pc+ | pc+ to pa- | pa- to pb+ |
|---|---|---|---|---|---|---|
| ring phases | 130.2 | 122.3 | 128.8 | 124.6 | 126.6 | 123.8 |

Cell A (input `pc`, output `pa`) was 2 to 3.5 ps faster than B and C in both directions. The drawn
ring ran its phases on three met3 tracks in the order `pa`, `pb`, `pc`, so `pa` coupled to `pb`
(4.63 fF) and `pb` to `pc` (4.60 fF), but `pc` not to `pa`. Each coupling sits from a cell's input
to its output and slows that cell like its own Miller capacitance, so cells B and C carried it and
cell A did not.

## Attempt 1, equal coupling from each cell's input to its output (hand experiment)

We added 4.6 fF from `pc` to `pa` in the extracted ring and took 3.3 fF off `pa` to ground, then
ran the startup pulse by hand at tt with the same code:

| deck | settle periods | pattern of the settled periods | supply at the end of the pulse (0.1 ns before `run` falls) |
|---|---|---|---|
| as drawn | 44 | -1.5% every third period, -2.4% at the end | rises 10.5 mV from mid-pulse |
| `pc` to `pa` 4.6 fF | 1 | +/-0.3%, -1.1% at the end | rises 10.5 mV |
| same, decoupling doubled | 1 | +/-0.3%, -1.0% at the end | rises 7.9 mV |
| same, ideal supply (1 mOhm, 1 pH) | 1 | +/-0.4% | flat |

The coupling, not the supply, set the pattern, and with it gone the row was met at tt.

## Attempt 2, phase tracks rotated under the three cells (built)

layout/core.py now runs the phases in the order `pa pb pc` under cell A, `pc pa pb` under cell B and
`pb pc pa` under cell C, with one lane jumping on met4 and two stepping on met3 at each change.
Every pair of phases is neighbours over two thirds of the run, and every phase sees the vss shield
and the bus over one third each. Extraction (`signoff run signoff/ring.toml`, 2026-12-20, SIGNOFF
PASS): `pa` to `pb` 3.72 fF, `pb` to `pc` 3.90 fF, `pc` to `pa` 3.48 fF, 18.5 to 18.8 fF from each
phase to ground, 74.1 to 75.1 fF in all.

`signoff sim signoff/ludpulse.toml startup` on this ring, 2026-12-20:

| corner | settle periods | pattern of the settled periods |
|---|---|---|
| tt_27C_1v80 | 44 | -1.0% every third period, -2.1% at the end |
| ss_85C_1v62 | 44 | -1.9% every third period, -2.6% at the end |

The ring's stages now agree within 2 ps at both corners, and what is left comes after the ring. In
copies of the two decks run by hand the combiner's `pb` to `lb` path was 2 to 3 ps slower than the
other two at tt and 3 to 5 ps at ss_85C_1v62. In the extracted sum block `lb` couples to the other
two lines by 23.6 fF (13.1 fF to `la`, 10.5 fF to `lc`), `la` by 18.6 fF and `lc` by 16.0 fF, the
same kind of asymmetry on the lines.

## Attempt 3, line coupling evened out with met4 strips (hand experiment, not built)

We drew met4 strips over the line tracks (an `lc` strip over `la`'s track, and for the second
variant half of it plus an `la` strip over `lc`'s track), extracted the sum block with `signoff
extract`, put it into copies of the startup decks of run `ludpulse3` and ran them by hand on the
bench's codes, one long pulse each (5 ps print step):

| variant | line couplings la-lb / lb-lc / la-lc (fF) | line totals la / lb / lc (fF) | tt | ss_85C_1v62 | ss_m20C_1v62 | ff_m20C_1v98 |
|---|---|---|---|---|---|---|
| as drawn | 13.3 / 11.7 / 5.6 | 137 / 137 / 138 | 1 | 44 | 44 | 1 |
| 150 um `lc` strip over `la` | 13.3 / 12.1 / 10.8 | 143 / 137 / 155 | 1 | 39 | not run | not run |
| two 75 um strips | 13.5 / 11.9 / 10.9 | 149 / 137 / 149 | 1 | 12 | 45 | 1 |

The entries are settle periods. With the two strips the three line paths agree within 1.5 ps at
ss_85C_1v62, and the pattern left at both ss corners (+1.3% every third period) follows cell C of the
ring, whose input-to-output coupling is the largest of the three after the rotation (3.90 fF against
3.72 and 3.48 fF). At ss_m20C_1v62 the last period before `run` falls is still 2.1% short, as the
supply recovers when the slices stop. The strips were not built, because neither ss corner meets
the row with them.

## Where it stands

The row is met at ff_m20C_1v98 and missed at tt and both ss corners in run `ludpulse3`. At tt only
the last period misses, 2.1% short, and the hand run of the same deck with a 5 ps print step gave
1.5% and a settle count of 1. Meeting it at the ss corners needs the three ring cells' couplings
equal within a few percent and the lines' couplings equal, and the supply's recovery at the end of
the pulse kept under about 1% of the period, for example with a larger decoupling capacitance.
