# ludpulse

ludpulse is a duty-cycled IR-UWB impulse transmitter hard macro for SKY130. It sends one shaped pulse centred on 3.5, 4.0 or 4.5 GHz for each rising edge of `trig` into an AC-coupled 50 ohm load, and draws only leakage between pulses. A gated three-stage ring with a switched MIM bank sets the carrier, a TSPC counter and delay line build four staggered envelopes, and four push-pull slices combine the ring's edges into the carrier and sum the envelopes into a staircase-shaped pulse on `out`. Every block is hand-written SPICE on the kit's 1.8 V devices.

```
 trig, tx_en, pd, prebias          code[5:0]                       start[3:0], stop[3:0]
        |                             |                                    |
  +-----v------+  run   +-------------v-------------+  pa  +--------+ q   +v-----------+
  | pulse_ctl  |------->| ring: head switch,        |----->|counter |---->| envelope   |
  | (static)   |<-done--| rest holds, 3 delay cells |      | (TSPC) |     | cmp, ENV0, |
  +-----+------+        +-----+--------+--------+---+      +--------+     | delay line |
        | oe                  pa       pb       pc                        +-----+------+
        |               +-----v--------v--------v------------------------+    | env[3:0]
        +-------------->| sum_block: phase lines, 4 edge-combining       |<---+
                        | slices, diode-connected output pair            |----> out (pad)
                        +------------------------------------------------+
```

## Results

The table below is build/signoff/ludpulse/spec/table.md as written by `signoff run signoff/ludpulse.toml` (run `ludpulse3`, 2026-12-20, 8 cores). Every figure comes from the whole transmitter with the drawn ring, counter stage and sum block extracted (capacitance only) and every other block on its schematic, at the four corners of the locked limits and, for the edges row, 15 mismatch samples at each ss corner. signoff's status column says "on the schematic" because the envelope logic, clock buffer and pulse control are not drawn. The verdict of that run was SIGNOFF FAIL, because signoff/pending still listed the function and swing_4g0 rows, which the run met. signoff/pending was then brought up to date with the figures below.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| pulse centre error from 3.5 GHz on the best code (transistors) | at least -3, at most 3 | -0.65937 | % | ss_m20C_1v62 | -0.65937 | 0.56692 | met on the schematic |
| pulse centre error from 4.0 GHz on the best code (transistors) | at least -3, at most 3 | -94.038 | % | ss_85C_1v62 | -94.038 | 0.99774 | missed on the schematic |
| pulse centre error from 4.5 GHz on the best code (transistors) | at least -3, at most 3 | -94.013 | % | ss_85C_1v62 | -94.013 | 0.35673 | missed on the schematic |
| -10 dB bandwidth of one pulse at 3.5 GHz (transistors) | at least 0.5, at most 1.5 | 0.63062 | GHz | ff_m20C_1v98 | 0.63062 | 0.7689 | met on the schematic |
| -10 dB bandwidth of one pulse at 4.0 GHz (transistors) | at least 0.5, at most 1.5 | 0.32132 | GHz | ss_85C_1v62 | 0.32132 | 0.86711 | missed on the schematic |
| -10 dB bandwidth of one pulse at 4.5 GHz (transistors) | at least 0.5, at most 1.5 | 0.37157 | GHz | ss_85C_1v62 | 0.37157 | 1.0399 | missed on the schematic |
| peak-to-peak swing into 50 ohms and 200 fF at 3.5 GHz (transistors) | at least 300 | 389.93 | mV | ss_85C_1v62 | 389.93 | 809.8 | met on the schematic |
| peak-to-peak swing into 50 ohms and 200 fF at 4.0 GHz (transistors) | at least 300 | 378.76 | mV | ss_85C_1v62 | 378.76 | 792.32 | met on the schematic |
| peak-to-peak swing into 50 ohms and 200 fF at 4.5 GHz (transistors) | at least 300 | 211.84 | mV | ss_m20C_1v62 | 211.84 | 780.93 | missed on the schematic |
| centre of the first pulse after deep power-down against the tenth, 10 MHz repetition (transistors) | at least -2, at most 2 | 18.295 | % | ss_85C_1v62 | 0.043831 | 18.295 | missed on the schematic |
| oscillation and envelope edges on their half-counts, 15 samples each at -20 and 85 C, 4.5 GHz code (transistors) | at most 0 | 0 | edges | ss_m20C_1v62 sample 1 | 0 | 0 | met on the schematic |
| supply energy per pulse at 10 MHz repetition, worst of the three centres (transistors) | at most 120 | 143.66 | pJ | tt_27C_1v80 | 143.66 | 143.66 | missed on the schematic |
| supply current in deep power-down with the bench clock stopped, from a transient (transistors) | at most 2 | 0.090636 | uA | tt_27C_1v80 | 0.090636 | 0.090636 | met on the schematic |
| OOK pattern sent by the whole circuit: symbols whose pulse is missing, extra or malformed (transistors) | at most 0 | 0 | symbols | tt_27C_1v80 | 0 | 0 | met on the schematic |
| OOK pattern sent by the whole circuit at every corner (transistors) | at most 0 | 0 | symbols | tt_27C_1v80 | 0 | 0 | met on the schematic |
| LO periods from enable until every period lies within 2% of the settled one (transistors) | at most 3 | 44 | periods | tt_27C_1v80 | 1 | 44 | missed on the schematic |
| model against transistors on pulse centre frequency, worst of the three centres | at least -3, at most 3 |  | % |  |  |  | not measured |
| largest side lobe of the shaped pulse below that of a rectangular envelope of equal length (model) | at least 8 |  | dB |  |  |  | not measured (stretch) |
| self-checking bench of the power sequencer against its model | at most 0 |  | failures |  |  |  | not measured |
| sequencer outputs unknown after reset in Icarus | at most 0 |  | outputs |  |  |  | not measured |
| worst setup slack of the routed sequencer over the slow and fast library corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack of the routed sequencer over the slow and fast library corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| routing and DRC violations of the sequencer after the stock flow | at most 0 |  | violations |  |  |  | not measured |
| shift of the first ring edge after 25 ns of rest against a start from long rest, the ring's defined rest state (transistors) | at least -5, at most 5 | 3.6076 | ps | ss_85C_1v62 | 1.2548 | 3.6076 | met on the schematic |
| carrier duty at the load where three or more slices drive, 3.5 GHz code (transistors) | at least 42, at most 58 | 38.582 | % | ss_m20C_1v62 | 38.582 | 51.699 | missed on the schematic |
| carrier duty at the load where three or more slices drive, 4.0 GHz code (transistors) | at least 42, at most 58 | 34.513 | % | ss_85C_1v62 | 34.513 | 51.333 | missed on the schematic |
| carrier duty at the load where three or more slices drive, 4.5 GHz code (transistors) | at least 42, at most 58 | 35.867 | % | ss_85C_1v62 | 35.867 | 50.802 | missed on the schematic |
| shortest half-cycle of the pulse against the cell delay D, 3.5 GHz code (transistors) | at least 0.8 | 0.026463 | D | ss_85C_1v62 | 0.026463 | 0.88956 | missed on the schematic |
| shortest half-cycle of the pulse against the cell delay D, 4.0 GHz code (transistors) | at least 0.8 | 0.036073 | D | ss_85C_1v62 | 0.036073 | 0.88814 | missed on the schematic |
| shortest half-cycle of the pulse against the cell delay D, 4.5 GHz code (transistors) | at least 0.8 | 0.025527 | D | ss_85C_1v62 | 0.025527 | 0.79926 | missed on the schematic |

The centre, bandwidth and swing rows at 3.5 GHz, the swing at 4.0 GHz, the mismatch edges, power-down, the rest-state row and the OOK pattern at every corner are met. At tt and ff_m20C_1v98 every centre, bandwidth and swing row is met, and at ss_m20C_1v62 all but the 4.5 GHz swing (212 mV). At ss_85C_1v62 the 4.0 and 4.5 GHz carriers have a duty of 34.5 and 35.9% at `out`, and the baseline's shift during the pulse puts the spectrum's peak near 0.24 GHz. In the sum block's own bench the slices' shortest driver windows are 0.26 and 0.42 D at the two ss corners (doc/attempts/sum_carrier_ss.md). Energy is 143.7 pJ at tt. The best figure, 139.8 pJ, came from a single energy run at tt before the slices' enable latches were buffered (doc/attempts/energy.md). The start-up row misses at tt and both ss corners because the settled carrier periods repeat a pattern of 1 to 2% over each ring period and shorten by up to 2.2% at the end of the pulse (doc/attempts/startup.md). The 4.5 GHz half-cycle at ff_m20C_1v98 (0.14 D) appeared when the slices' enable latches were buffered, and its cause is not fully traced (doc/failures.md).

The pulse benches also print the second harmonic against the peak (harmonic2_dbc). In the same run it was -25, -23 and -24 dB at tt for the 3.5, 4.0 and 4.5 GHz codes, and -21 dB at ff_m20C_1v98.

## Getting started

A fresh machine needs the tools below. Two commands then cover the work:

```
make typical    # one pulse at tt_27C_1v80 on the 4.0 GHz code: centre, bandwidth and swing, spectrum in doc/pulse40_typical.png
make test       # the measurement tests, the layout, then `signoff run` on every configuration in signoff/, then signoff/pending
```

`.ci/run` installs the packages and runs `make test`. The plot doc/pulse40_typical.png is written by `make typical` (model/plot.py). The committed one comes from that command on 2026-12-20, with the drawn ring, counter stage and sum block extracted: code 32, centre 4.040 GHz, -10 dB width 0.790 GHz, 652 mV peak to peak, the same figures as run `ludpulse3` at tt.

The tools are ngspice (45 or newer), Python 3 with the packages in requirements.txt (klayout among them), KLayout, Magic and Netgen, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending, which lists every row and part not yet met or built, with its reason.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| out | output | pulse output, to the pad and the AC-coupled 50 ohm load |
| trig | input | a rising edge starts one pulse when `tx_en` is high |
| tx_en | input | OOK data, registered 10 ns or more before the `trig` edge that it gates |
| pd | input | deep power-down, clears a pulse in flight |
| prebias | input | holds `out` at mid-rail through the output pair while high |
| code0..code5 | input | MIM bank code, 0 fastest |
| start0..start3, stop0..stop3 | input | envelope Start and Stop counts, Stop = Start + 2 and 1 <= Start <= 10 in product use |

## Blocks

| Block | File | Notes |
|---|---|---|
| delay_cell | spice/delay_cell.sp | 5.2/20 um inverter on `vr`, 124-unit segmented MIM bank decoded on vdd, switches 0.225 um a unit |
| ring | spice/ring.sp | three delay cells, head pfet, one rest hold a phase, delayed `pa` release (drawn) |
| combiner | spice/combiner.sp | each phase squared and buffered to a line (`la`, `lb`, `lc`) at the ring rate |
| pp_slice | spice/pp_slice.sp | one pfet driver for each carrier-high state of the ring and one nfet driver for each low state, each gated by a NAND3 of two phases and its enable, whose latch is shut through its window and the state before and stores on a small inverter |
| output_pair | spice/output_pair.sp | diode-connected pfet and nfet with switches, 57 ohms at tt (output_pair block bench, schematic, 2026-12-20) |
| sum_block | spice/sum_block.sp | combiner, four slices and the output pair |
| clock_buffer | spice/clock_buffer.sp | `pa` to `ck` and `ck_b` |
| phase_load | spice/phase_load.sp | the clock buffer's input stage and second-stage gates, on `pb` and `pc` so that the three phases see the same load |
| tspc_dff, tspc_dffn | spice/tspc_dff.sp, spice/tspc_dffn.sp | TSPC flops with a reset that drives every dynamic node |
| counter_stage, counter | spice/counter_stage.sp, spice/counter.sp | 4-bit synchronous counter with look-ahead enables as NOR gates (bit 0 drawn) |
| count_decode | spice/count_decode.sp | static Start - 2 and Stop - 2 decode of the pins |
| envelope | spice/envelope.sp | matches registered two counts ahead in bit flops, ENV0 set and cleared inside its own flop, three-latch delay line, `done` from flops |
| pulse_ctl | spice/pulse_ctl.sp | `trig` samples `tx_en` into `run`, cleared by `done` or `pd` |
| ludpulse_tx | spice/ludpulse_tx.sp | top level with 240 pF of decoupling, 180 pF of it damped |

The delay cell has a `vdd` port beside `vr`, because its bank code is decoded on the always-on supply.

## Layout

`make layout` runs layout/core.py (klayout.db) and writes build/gds/ring.gds, build/gds/counter_stage.gds and build/gds/sum_block.gds; `make pictures` draws doc/ring.png, doc/counter_stage.png and doc/sum_block.png from them. The three delay cells sit in one row with one orientation and shorted dummies at both ends, the bank is built from one 1 x 1 um MIM unit, and `pa`, `pb` and `pc` run at equal length and pitch in an order that rotates under the three cells, so that every pair of phases is neighbours over two thirds of the run. The sum block is one strip: four slices on the output spine, the combiner in the middle gap and the output pair at the right end. Each line and each slice's true phase has a met3 track of its own between the out rails, and reaches in met1 only the group of gates that uses it. Each drawn cell has a configuration of kind analog (signoff/ring.toml, signoff/counter_stage.toml, signoff/sum_block.toml) with DRC in KLayout and Magic, LVS in Netgen, capacitance extraction and one row, and signoff/ludpulse.toml simulates all three cells extracted in every row bench.

| Drawn cell | Area (um2) | Extracted wiring (fF) | Row |
|---|---|---|---|
| ring | 16628 | 1926 | ring_tuning: worst centre error -1.16% (ff_m20C_1v98), codes 3/9/16 for 4.5/4.0/3.5 GHz at ss_85C_1v62 and 50/54/60 at ff_m20C_1v98 |
| counter_stage | 349.5 | 56.5 | stage_toggle: 0 missed toggles at 1.5 GHz at every corner |
| sum_block | 13661 | 2435 | sum_swing: 336 mV at worst (ss_m20C_1v62), 359 mV at ss_85C_1v62, 656 mV at tt, 809 mV at ff_m20C_1v98 |

The figures come from `signoff run signoff/ring.toml`, `signoff run signoff/counter_stage.toml` and `signoff run signoff/sum_block.toml` (runs `ring`, `counter_stage` and `sum_block`, 2026-12-20; the ring and sum block runs on the present drawing), extracted layout. DRC, LVS and extraction pass for all three, and all three configurations ended SIGNOFF PASS. The ring's planted fault (one switch gate's contact removed) is caught by LVS. The ring's phase nets carry about 73 fF of wiring each, so the bank switches were narrowed to 0.225 um a unit and the inverter widened to reach 4.5 GHz at ss (doc/attempts/ring_tuning.md). The sum block's lines carry 137 fF of wiring each against the 15 fF its schematic had assumed. At both ss corners its shortest window is 0.26 to 0.42 D and its shortest half-cycle at `out` 0.76 to 0.79 D, so the carrier rows of the whole transmitter are thin there (doc/attempts/sum_carrier_ss.md, attempts 14 to 16).

## Benches

Every bench of signoff/ludpulse.toml runs the whole transmitter with its supply through 0.5 ohms and 1 nH, every input through a kit buffer, and the 200 fF and AC-coupled 50 ohm load. The code searches move the code pins with `alter`, which keeps the parsed circuit and its mismatch sample. The measurement code is in `model/` and is tested by `tests/`.

The wall time of each run in run `ludpulse3` of 2026-12-20 (one ngspice thread a run, eight runs at a time on 8 cores, with up to four more ngspice runs by hand beside them for part of the time), taken from the file times in the run folders:

| Bench | Runs | Wall at tt (s) | Longest run (s) | All runs (s) | Limit (min) |
|---|---|---|---|---|---|
| pulse35 | 4 | 215 | 282 | 921 | 25 |
| pulse40 | 4 | 271 | 362 | 1163 | 25 |
| pulse45 | 4 | 178 | 264 | 776 | 25 |
| startup | 4 | 298 | 406 | 1290 | 30 |
| wake | 4 | 331 | 693 | 1614 | 45 |
| edges | 30 | | 98 | 2507 | 8 |
| energy | 1 | 504 | 504 | 504 | 30 |
| sleep | 1 | 44 | 44 | 44 | 4 |
| ook | 4 | 199 | 448 | 1002 | 30 |

The runs of signoff/ludpulse.toml add up to 164 CPU-minutes, and the run took 25 minutes on 8 cores, with the ring, counter stage and sum block extracted in every run. The whole CI adds the three block configurations. Four clean-clone runs of the whole CI on 2026-12-20 took 28.4, 29.5, 31.5 and 35.3 minutes (171 to 207 CPU-minutes) on 8 cores, about the plan's 30 minutes and over it twice, and the wake and energy runs are longer than the plan's 8 minutes a run (pending as ci_time). Each limit is at least three times the longest run of this run and of run `ludpulse2` (wake 884 s, energy 591 s, ook 529 s).

The block benches (`benches/ring_osc.sp`, `benches/sum_swing.sp`, `benches/slice.sp`, `benches/output_pair.sp` and `benches/envelope.sp`) judge no row and run one at a time, for example `make block BENCH=sum_swing CORNER=ss_m20C_1v62`. `benches/crossed.toml` holds the crossed corners that the specification's ranges allow (ff 85 C 1.62 V, ss -20 C 1.98 V, ss with res and cap low, ff with res and cap high), run by hand outside CI with `signoff sim benches/crossed.toml BENCH --corner NAME`.

## Documents

- doc/design_review.rst holds the review findings and what covers each.
- doc/failures.md notes each design failure met, with its cause and fix.
- doc/attempts/ records the attempts at each figure still missed.
