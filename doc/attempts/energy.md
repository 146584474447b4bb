# Energy per pulse at tt (energy.pj_per_pulse, at most 120 pJ)

The energy row is the supply energy of the third pulse at 10 MHz, worst of the three centres, which
in every energy run was the 3.5 GHz pulse, whose ring period is the longest. At tt that is code 39, a ring
period of about 850 ps and `run` high for 4.96 ns.

## Where the energy goes

We ran a copy of the pulse40 deck of `signoff sim signoff/ludpulse.toml pulse40 --corner
tt_27C_1v80` (2026-12-20, ring, counter stage and sum block extracted) by hand, with each block's
supply through its own 0 V source, code 39, Start 1 and Stop 3, one pulse from the armed state. The
figures are charge times 1.8 V over 12.1 ns from 0.1 ns before `trig`.

| block | energy (pJ) |
|---|---|
| sum block (combiner, four slices, output pair) | 103.1 |
| ring | 16.5 |
| clock buffer and the two dummy buffers | 11.6 |
| envelope | 6.1 |
| counter | 5.6 |
| pulse_ctl | 1.9 |
| whole transmitter (vsupply) | 145.0 |

The sum block's energy per ring period in the same run:

| ring period | slices on | energy (pJ) |
|---|---|---|
| from `run` to the first ck edge (ring start) | none | 3.5 |
| first count | none | 11.5 |
| second | ENV0, then ENV1 | 13.3 |
| third | two to four | 20.1 |
| fourth | four to two | 25.6 |
| fifth | two to none | 20.3 |
| after the last ck edge, ring stopping | none | 7.2 |

With every slice off the block takes about 11.5 pJ a ring period. About 1.8 pJ of that is the
output pair's rest current (1.2 mA while `oe` is high), and the rest is switched capacitance that
the phases move every ring period whether a slice is on or not, about 3 pF at 1.8 V: the three
lines with their wiring and the gates that they drive in every slice, each slice's three true-phase
inverters and their 30 fF tracks, and the 24 windows' phase gates and hold latches. Each slice that
is on adds about 3.5 pJ a ring period, most of it the current that its drivers deliver into 50
ohms in parallel with the output pair at the 658 mV swing of tt. The architecture's budget was
70 pJ in all, of which 13 pJ for the combiner and predrivers, for a sum block with one majority
node and a single `lo_b` taper.

## Attempt 1, the first drawing of the sum block (attempt 14 of the carrier path)

148 pJ at tt (`signoff sim signoff/ludpulse.toml energy --corner tt_27C_1v80`, 2026-12-20), with
180 fF of wiring on each line, against 117 pJ with the sum block on its schematic.

## Attempt 2, short switched wiring (attempt 15 of the carrier path)

Each line and true phase on a met3 track of its own, 125 fF a line. 144.6 pJ at tt in run
`ludpulse2`. Shorter wiring took 3.4 pJ off, and the wider line drivers that the ss corners needed
put some of it back.

## Attempt 3, phase loads and a faster `oe` fall (built)

- The dummy clock buffers on `pb` and `pc` were full copies of the clock buffer, whose last two
  stages switched about 90 fF each ring period without driving anything. They are replaced by
  `phase_load`, the buffer's input stage and the gates of its second stage, so the three phases
  still see the same load and the same Miller edge.
- `oe` fell 480 ps after `run`, because the NOR2 that drives the pair's pfet switch pulled `oe_b` up
  through two 4 um pfets in series. At 12 um `oe` falls 224 ps after `run` in the hand-run deck, against 476 ps before.

In the hand-run deck above the clock buffers fell from 11.6 to 7.3 pJ and the sum block from 103.1
to 102.1 pJ, while pulse_ctl rose from 1.9 to 2.3 pJ. The energy bench gave 139.8 pJ
(`signoff sim signoff/ludpulse.toml energy --corner tt_27C_1v80`, 2026-12-20, before the ring's
phase tracks were rotated).

## What is left, and why the row is out of reach with this sum block

Two further measures were estimated and not built:

- Holding the lines and the output pair off until half a count before ENV0 rises (a NAND input on
  each line's first stage and a latch on `start_hit`). In the hand-run deck the sum block takes
  9.4 pJ from `run` to the first falling ck edge, so this saves at most 9.4 pJ, and it puts a
  two-input gate into every carrier edge's path.
- Stopping each slice's true phases while neither its own envelope nor the two next to it is high.
  That saves at most about 1.1 pJ a slice for each ring period with the slice idle, about 7 pJ a
  pulse.

Together they would leave about 123 pJ of the 139.8 pJ of attempt 3. Between that run and run
`ludpulse3` the ring's phase tracks were rotated and the slices' enable latches buffered (which
made the slices longer), and the energy rose by about 4 pJ to 143.7 pJ, which the two measures
would bring to about 127 pJ. The rest is set by the slice design: 24 windows whose phase
gates and hold latches switch every ring period, sized so that their windows pass at the ss
corners (attempts 13 to 15 of the carrier path), and the drivers' load current at the swing that
the ss corners need. A sum block with one set of six windows shared by the four slices would
switch about a quarter of that capacitance, but puts one more gate into every carrier edge's path,
and attempts 1 to 12 of the carrier path lost the carrier at the ss corners with longer paths.
The row stays pending with its best figure.
