# ludpulse

ludpulse is a duty-cycled IR-UWB impulse transmitter hard macro for SKY130. It sends one shaped pulse centred on 3.5, 4.0 or 4.5 GHz for each rising edge of `trig` into an AC-coupled 50 ohm load, and draws only leakage between pulses, apart from the output pair's current during each four-clock re-arm in READY. A gated three-stage ring with a switched MIM bank sets the carrier, a TSPC counter and delay line build four staggered envelopes, and four push-pull slices combine the ring's edges into the carrier and sum the envelopes into a staircase-shaped pulse on `out`. A power sequencer in SystemVerilog, on the 37.8 MHz bench clock, handles deep power-down, arming, OOK gating and re-arming. Every analog block is hand-written SPICE on the kit's 1.8 V devices, and the sequencer goes through sky130_fd_sc_hd and the stock OpenROAD flow.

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
  ludpulse_seq (SystemVerilog, 37.8 MHz): clk, rst_n, sleep, data -> pd, prebias, tx_en, ready
```

## Results

Centre and bandwidth are taken on the pulse's -10 dB band, from the lowest to the highest frequency at which the energy spectrum of the voltage across the 50 ohm lies within 10 dB of its peak. The spectrum is that of the load against its mean over the 200 ps before the window, which runs from 1 ns before the first envelope edge to 2 ns after the last, on a 1 ps grid with 5 MHz bins. A separate lobe above -10 dB belongs to the band, so a low-frequency lobe within 10 dB of the carrier takes the band down to 0 Hz. The pulse benches also print the largest level below 1 GHz against the peak (low_frequency_dbc), and the ook bench counts a pulse whose centre or band misses as malformed.

The table below is build/signoff/ludpulse/spec/table.md as written by `signoff run signoff/ludpulse.toml` (run `ludpulse7`, `make test`, 2026-12-21, 8 cores). Every transistor figure comes from the whole transmitter with the drawn ring, counter stage and sum block extracted (capacitance only) and every other block on its schematic, at five corners: the four of the locked limits and ff_85C_1v98 (fast transistors, 1.98 V, 85 C, low passives), which signoff/ludpulse.toml adds. The edges row takes 15 mismatch samples at each ss corner. signoff's status column says "on the schematic" because the envelope logic, clock buffer and pulse control are not drawn. The sequencer rows come from its own benches and the routed flow. The verdict of that run was SIGNOFF OPEN: every row that misses stands in signoff/pending.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| pulse centre error from 3.5 GHz on the best code (transistors) | at least -3, at most 3 | -44.972 | % | ss_m20C_1v62 | -44.972 | 0.065941 | missed on the schematic |
| pulse centre error from 4.0 GHz on the best code (transistors) | at least -3, at most 3 | -45.351 | % | ss_85C_1v62 | -45.351 | 0.86354 | missed on the schematic |
| pulse centre error from 4.5 GHz on the best code (transistors) | at least -3, at most 3 | -46.248 | % | ss_85C_1v62 | -46.248 | 1.4499 | missed on the schematic |
| -10 dB bandwidth of one pulse at 3.5 GHz (transistors) | at least 0.5, at most 1.5 | 3.8928 | GHz | ss_85C_1v62 | 0.62306 | 3.8928 | missed on the schematic |
| -10 dB bandwidth of one pulse at 4.0 GHz (transistors) | at least 0.5, at most 1.5 | 4.4644 | GHz | ss_m20C_1v62 | 0.73194 | 4.4644 | missed on the schematic |
| -10 dB bandwidth of one pulse at 4.5 GHz (transistors) | at least 0.5, at most 1.5 | 5.247 | GHz | ss_m20C_1v62 | 0.86482 | 5.247 | missed on the schematic |
| peak-to-peak swing into 50 ohms and 200 fF at 3.5 GHz (transistors) | at least 300 | 425.71 | mV | ss_85C_1v62 | 425.71 | 903.5 | met on the schematic |
| peak-to-peak swing into 50 ohms and 200 fF at 4.0 GHz (transistors) | at least 300 | 388.8 | mV | ss_85C_1v62 | 388.8 | 881.23 | met on the schematic |
| peak-to-peak swing into 50 ohms and 200 fF at 4.5 GHz (transistors) | at least 300 | 211.09 | mV | ss_m20C_1v62 | 211.09 | 854.65 | missed on the schematic |
| centre of the first pulse after deep power-down against the tenth, 10 MHz repetition (transistors) | at least -2, at most 2 | 3.7429 | % | ff_85C_1v98 | -0.75364 | 3.7429 | missed on the schematic |
| oscillation and envelope edges on their half-counts, 15 samples each at -20 and 85 C, 4.5 GHz code (transistors) | at most 0 | 0 | edges | ss_m20C_1v62 sample 1 | 0 | 0 | met on the schematic |
| supply energy per pulse at 10 MHz repetition, worst of the three centres (transistors) | at most 120 | 148.81 | pJ | tt_27C_1v80 | 148.81 | 148.81 | missed on the schematic |
| supply current in deep power-down with the bench clock stopped, from a transient (transistors) | at most 2 | 0.091626 | uA | tt_27C_1v80 | 0.091626 | 0.091626 | met on the schematic |
| OOK pattern sent by the whole circuit: symbols whose pulse is missing, extra or malformed (transistors) | at most 0 | 0 | symbols | tt_27C_1v80 | 0 | 0 | met on the schematic |
| OOK pattern sent by the whole circuit at every corner (transistors) | at most 0 | 4 | symbols | ss_85C_1v62 | 0 | 4 | missed on the schematic |
| LO periods from enable until every period lies within 2% of the settled one (transistors) | at most 3 | 44 | periods | tt_27C_1v80 | 1 | 44 | missed on the schematic |
| model against transistors on pulse centre frequency, worst of the three centres | at least -3, at most 3 |  | % |  |  |  | not measured |
| largest side lobe of the shaped pulse below that of a rectangular envelope of equal length (model) | at least 8 |  | dB |  |  |  | not measured (stretch) |
| self-checking bench of the power sequencer against its model | at most 0 | 0 | failures | tt_27C_1v80 | 0 | 0 | met |
| sequencer outputs unknown after reset in Icarus | at most 0 | 0 | outputs | tt_27C_1v80 | 0 | 0 | met |
| worst setup slack of the routed sequencer over the slow and fast library corners, 5% derate | at least 0 | 8.9562 | ns | tt_27C_1v80 | 8.9562 | 8.9562 | met |
| worst hold slack of the routed sequencer over the slow and fast library corners, 5% derate | at least 0 | 0.2244 | ns | tt_27C_1v80 | 0.2244 | 0.2244 | met |
| routing and DRC violations of the sequencer after the stock flow | at most 0 | 0 | violations | tt_27C_1v80 | 0 | 0 | met |
| shift of the first ring edge after 25 ns of rest against a start from long rest, the ring's defined rest state (transistors) | at least -5, at most 5 | 3.3892 | ps | ss_85C_1v62 | 0.58307 | 3.3892 | met on the schematic |
| carrier duty at the load where three or more slices drive, 3.5 GHz code (transistors) | at least 42, at most 58 | 39.417 | % | ss_85C_1v62 | 39.417 | 54.781 | missed on the schematic |
| carrier duty at the load where three or more slices drive, 4.0 GHz code (transistors) | at least 42, at most 58 | 32.687 | % | ss_m20C_1v62 | 32.687 | 54.26 | missed on the schematic |
| carrier duty at the load where three or more slices drive, 4.5 GHz code (transistors) | at least 42, at most 58 | 39.053 | % | ss_85C_1v62 | 39.053 | 54.191 | missed on the schematic |
| shortest half-cycle of the pulse against the cell delay D, 3.5 GHz code (transistors) | at least 0.8 | 0.42061 | D | ss_85C_1v62 | 0.42061 | 0.92667 | missed on the schematic |
| shortest half-cycle of the pulse against the cell delay D, 4.0 GHz code (transistors) | at least 0.8 | 0.33495 | D | ss_85C_1v62 | 0.33495 | 0.8887 | missed on the schematic |
| shortest half-cycle of the pulse against the cell delay D, 4.5 GHz code (transistors) | at least 0.8 | 0.21389 | D | ss_85C_1v62 | 0.21389 | 0.8701 | missed on the schematic |

At tt and ff_m20C_1v98 every centre, bandwidth and swing row is met, with the low-frequency level 21.8, 19.3 and 14.7 dB under the carrier at tt on the 3.5, 4.0 and 4.5 GHz codes and 17.6, 18.0 and 15.0 dB under it at ff_m20C_1v98. At ff_85C_1v98 the 3.5 and 4.0 GHz pulses are met at the bench's Start 1, with the lobe only 10.3 and 10.6 dB down, and the 4.5 GHz pulse misses (-45.1%, a band from 0 to 4.95 GHz): there the nfet drivers lose 23% of their current against -20 C while the pfet drivers keep theirs, and the load's mean rises by 39 mV through the pulse. The 4.0 GHz pulse there also misses at Start 2 and 6 (hand runs of `signoff sim` with `--at start`), and the wake row (3.74%), one OOK symbol and the 4.5 GHz half-cycle row miss there for the same reason. At both ss corners the load's mean falls through the pulse. Its low-frequency lobe comes within 4.7 dB of the carrier at 3.5 GHz and overtakes it at 4.0 and 4.5 GHz at ss_85C_1v62, so the band reaches 0 Hz and every centre and bandwidth row misses there. The OOK pattern at those corners sends every pulse with its swing, but counts all four as malformed. Swing holds at 3.5 and 4.0 GHz (426 and 389 mV at worst) and misses at 4.5 GHz at both ss corners (211 mV at ss_m20C_1v62). The carrier duty and half-cycle rows hold at tt and the fast corners (bar the 4.5 GHz half-cycle at ff_85C_1v98) and miss at both ss corners. The mismatch edges (0 of 30), power-down (0.092 uA with the sequencer's transistor netlist), the rest-state row and the five sequencer rows are met. Energy is 148.8 pJ at tt, for one 100 ns period around one pulse with no re-arm, because the energy bench runs no sequencer. In READY each re-arm adds the output pair's current for four clocks, as the Sequencer section below gives. Start-up misses at tt and both ss corners (44 periods). Three attempts to hold the load's mean at ff_85C_1v98 as well each broke a row that holds now (doc/attempts/load_mean.md, attempts 6 to 8), so the sum block is as it was.

`make start10` runs one pulse45 at Start = 10 and Stop = 12 at tt, outside CI, with its transient sized from Stop. On 2026-12-22 it gave -0.72%, 0.90 GHz, 643 mV, 44.8% duty, 0.87 D and a low-frequency level 13.7 dB under the carrier on code 23 (schematic with the three drawn cells extracted), against -0.57%, 0.90 GHz, 651 mV and 14.7 dB at Start = 1 in run `ludpulse7`.

At the other crossings of 1.62 and 1.98 V with -20 and 85 C, the three pulse benches ran once each (benches/crossed.toml, 2026-12-21, the same drawn blocks): every centre and bandwidth is met except the 4.0 and 4.5 GHz pulses at tt_85C_1v62 and the 4.0 GHz pulse at tt_m20C_1v62, where a low-frequency lobe takes the band to 0 Hz. The table with the level below 1 GHz is in doc/failures.md, Crossed corners.

## Getting started

A fresh machine needs the tools below. Two commands then cover the work, and each installs the Python packages of requirements.txt and draws the layout before it runs:

```
make typical    # one pulse at tt_27C_1v80 on the 4.0 GHz code: centre, bandwidth and swing, spectrum in doc/pulse40_typical.png
make test       # the measurement tests, the layout, the sequencer netlist, then `signoff run` on every configuration in signoff/, then signoff/pending
```

`.ci/run` installs the apt packages that it uses, checks the tools and runs `make test`. The plot doc/pulse40_typical.png is written by `make typical` (model/plot.py). The committed one comes from that command on a fresh clone with an empty HOME on 2026-12-21 (exit 0 in 180 s, set-up included), with the drawn ring, counter stage and sum block extracted: code 32, centre 4.035 GHz, -10 dB width 0.781 GHz, 716 mV peak to peak and the level below 1 GHz 19.3 dB down, the same figures as run `ludpulse6` at tt.

The tools are ngspice (45 or newer, with d_cosim and Icarus' libvvp), Python 3 with the packages in requirements.txt (klayout among them), KLayout, Magic and Netgen, Icarus Verilog, Yosys, OpenROAD and the OpenROAD flow scripts in `$FLOW_HOME`, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending, which lists every row and part not yet met or built, with its reason.

## Ports

The macro is `ludpulse` (spice/ludpulse.sp): the sequencer's gate-level netlist and the transmitter `ludpulse_tx`.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| out | output | pulse output, to the pad (200 fF) and a 50 ohm load through 100 pF; the arming time and the re-arm interval are sized for 100 pF |
| clk | input | 37.8 MHz bench clock, may stop in SLEEP |
| rst_n | input | asynchronous reset to SLEEP, active low |
| sleep | input | deep power-down request |
| data | input | OOK data, registered at least 10 ns before the `trig` edge that it gates |
| trig | input | a rising edge starts one pulse when the registered `data` is 1, at any time against `clk` |
| ready | output | high in READY |
| code0..code5 | input | MIM bank code, 0 fastest, chosen for the supply and temperature in use from the programming table |
| start0..start3, stop0..stop3 | input | envelope Start and Stop counts, Stop = Start + 2 and 1 <= Start <= 10 in product use |

Inside the macro the sequencer drives `pd` (deep power-down, clears a pulse in flight), `prebias` (holds `out` at mid-rail through the output pair) and `tx_en` (the registered `data`) of `ludpulse_tx`.

## Sequencer

rtl/ludpulse_seq.sv is a four-state machine with one counter.

| State | pd | prebias | tx_en | ready | Leaves when |
|---|---|---|---|---|---|
| SLEEP | 1 | 0 | 0 | 0 | a clock edge sees `sleep` low |
| ARM | 0 | 1 | 0 | 0 | four clocks (106 ns) have passed, or `sleep` rises |
| READY | 0 | 0, 1 in a re-arm | registered `data` | 1 | `sleep` rises |
| DRAIN | 0 | 0 | 0 | 0 | the next clock edge, into SLEEP |

`tx_en` falls as soon as `sleep` rises, and `pd` rises one whole clock after the edge that saw it, so a pulse in flight (at most 13 ns) is never cut. In READY the sequencer raises `prebias` again for four clocks after 14 clocks without one and leaves `tx_en` and `ready` alone, so no OOK symbol is blanked. Each re-arm turns the output pair on through `oe` for its four clocks, whether pulses are sent or not, so READY draws the pair's current for 4 of every 18 clocks. That current is 1.29 mA at tt, 0.13 mA at ss_m20C_1v62 and 2.85 mA at ff_m20C_1v98 (output_pair block bench, schematic, 2026-12-22). At tt this is up to 245 pJ a re-arm, or 0.52 mW averaged over READY, computed from that current at 1.8 V. The idle limit comes from the leakage of `out` between pulses, 1.79 uA or 17.9 mV/us at ff_85C_1v98 (`signoff sim benches/crossed.toml out_leak`, drawn sum block extracted, 2026-12-21): a drift of 15 mV, 5% of the least swing, takes 0.84 us, and half of it is 15 whole clocks. `pulse_ctl` keeps `oe` high for 1.5 ns (ff_m20C_1v98) to 3.9 ns (ss_85C_1v62) after `prebias` falls, so a `trig` that arrives as `prebias` ends finds the output pair still on when `run` rises (oe_hold block bench, schematic).

The flow (flow/config.mk, flow/constraint.sdc, flow/seq_flow.sh) takes the RTL through the stock OpenROAD flow on sky130hd with CORNERS = slow fast (ss_100C_1v60 and ff_n40C_1v95), a 5% derate and the port delays counted from the registers' mean clock arrival. `make seq_netlist` writes the flow's synthesised netlist (89 kit cells) as kit cell instances by pin name from the kit's .subckt lines with the supplies tied (flow/write_spice.py), compares it in Netgen with the Verilog netlist, and checks that signoff/ludpulse.toml lists every kit cell that it uses.

| Bench | What it runs | Figure in run `ludpulse7` |
|---|---|---|
| seq_bench | benches/seq_bench.sv: the RTL with a short idle limit and with the product's, each against a reference model of the states written apart from the RTL, over every mode change and 20,000 random cycles with seed 1 | 0 failures |
| seq_reset | benches/seq_reset.sv in Icarus: reset from unknown inputs with the clock running, stopped or unknown | 0 unknown outputs |
| seq_flow | the whole stock flow, then OpenSTA on the routed database at both corners | 8.96 ns setup, 0.22 ns hold, 0 violations |

The sleep bench runs the macro with the sequencer's transistor netlist and the clock stopped. The wake and ook benches run the transmitter with the same gate-level netlist in Icarus through d_cosim, behind kit buffers (benches/fixture_cosim.sp), on the 37.8 MHz bench clock through a kit buffer. One wake run was timed each way at a fixed code, each beside three other runs on 8 cores (2026-12-21): 493 s at tt and 854 s at ff_m20C_1v98 with the transistor netlist, and 323 s and 593 s through d_cosim. Icarus cannot start a second transient in one ngspice process, so these two benches take the code from the corner's table and check it on the run's own first pulse (benches/code_check.sp). ngspice would cut trtol to 1 for the whole circuit once XSPICE devices are present, and the cosimulated benches set `xtrtol=7` to keep the step control of the other benches.

## Blocks

| Block | File | Notes |
|---|---|---|
| delay_cell | spice/delay_cell.sp | 5.2/20 um inverter on `vr`, 124-unit segmented MIM bank decoded on vdd, switches 0.225 um a unit |
| ring | spice/ring.sp | three delay cells, head pfet, one rest hold a phase, delayed `pa` release (drawn) |
| combiner | spice/combiner.sp | each phase squared and buffered to a line (`la`, `lb`, `lc`) at the ring rate |
| pp_slice | spice/pp_slice.sp | one pfet driver for each carrier-high state of the ring and one nfet driver for each low state, each gated by a NAND3 of two phases and its enable, whose latch is shut through its window and the state before and stores on a small inverter; the pfet drivers are 28 um against 8 um, so that the two drivers' charges in a carrier period match at tt and ff |
| output_pair | spice/output_pair.sp | diode-connected pfet and nfet with switches, 57 ohms at tt (output_pair block bench, schematic, 2026-12-20) |
| sum_block | spice/sum_block.sp | combiner, four slices and the output pair |
| clock_buffer | spice/clock_buffer.sp | `pa` to `ck` and `ck_b` |
| phase_load | spice/phase_load.sp | the clock buffer's input stage and second-stage gates, on `pb` and `pc` so that the three phases see the same load |
| tspc_dff, tspc_dffn | spice/tspc_dff.sp, spice/tspc_dffn.sp | TSPC flops with a reset that drives every dynamic node |
| counter_stage, counter | spice/counter_stage.sp, spice/counter.sp | 4-bit synchronous counter with look-ahead enables as NOR gates (bit 0 drawn) |
| count_decode | spice/count_decode.sp | static Start - 2 and Stop - 2 decode of the pins |
| envelope | spice/envelope.sp | matches registered two counts ahead in bit flops, ENV0 set and cleared inside its own flop, three-latch delay line, `done` from flops |
| pulse_ctl | spice/pulse_ctl.sp | `trig` samples `tx_en` into `run`, cleared by `done` or `pd`; `oe` holds a few nanoseconds after `prebias` |
| ludpulse_tx | spice/ludpulse_tx.sp | the transmitter, with 240 pF of decoupling, 180 pF of it damped |
| ludpulse_seq | rtl/ludpulse_seq.sv | the sequencer; build/seq/ludpulse_seq.sp is its transistor netlist from `make seq_netlist` |
| ludpulse | spice/ludpulse.sp | the macro: sequencer and transmitter |

The delay cell has a `vdd` port beside `vr`, because its bank code is decoded on the always-on supply.

## Layout

`make layout` runs layout/core.py (klayout.db) and writes build/gds/ring.gds, build/gds/counter_stage.gds and build/gds/sum_block.gds; `make pictures` draws doc/ring.png, doc/counter_stage.png and doc/sum_block.png from them. The three delay cells sit in one row with one orientation and shorted dummies at both ends, the bank is built from one 1 x 1 um MIM unit, and `pa`, `pb` and `pc` run at equal length and pitch in an order that rotates under the three cells, so that every pair of phases is neighbours over two thirds of the run. The sum block is one strip: four slices on the output spine, the combiner in the middle gap and the output pair at the right end. Each line and each slice's true phase has a met3 track of its own between the out rails, and reaches in met1 only the group of gates that uses it. Each drawn cell has a configuration of kind analog (signoff/ring.toml, signoff/counter_stage.toml, signoff/sum_block.toml) with DRC in KLayout and Magic, LVS in Netgen, capacitance extraction and one row, and signoff/ludpulse.toml simulates all three cells extracted in every row bench.

| Drawn cell | Area (um2) | Extracted wiring (fF) | Row |
|---|---|---|---|
| ring | 16628 | 1926 | ring_tuning: worst centre error -1.16% (ff_m20C_1v98), codes 3/9/16 for 4.5/4.0/3.5 GHz at ss_85C_1v62 and 50/54/60 at ff_m20C_1v98 |
| counter_stage | 349.5 | 56.5 | stage_toggle: 0 missed toggles at 1.5 GHz at every corner |
| sum_block | 14226 | 2473 | sum_swing: 342 mV at worst (ss_m20C_1v62), 346 mV at ss_85C_1v62, 704 mV at tt, 875 mV at ff_m20C_1v98 |

The figures come from `signoff run signoff/ring.toml`, `signoff run signoff/counter_stage.toml` and `signoff run signoff/sum_block.toml` in the `make test` of 2026-12-21 that made run `ludpulse6`, extracted layout. DRC, LVS and extraction pass for all three, and all three configurations ended SIGNOFF PASS. The ring's planted fault (one switch gate's contact removed) is caught by LVS. The ring's phase nets carry about 73 fF of wiring each, so the bank switches were narrowed to 0.225 um a unit and the inverter widened to reach 4.5 GHz at ss (doc/attempts/ring_tuning.md). The sum block's lines carry 137 fF of wiring each against the 15 fF its schematic had assumed. At both ss corners its shortest window is 0.27 to 0.47 D and its shortest half-cycle at `out` 0.61 to 0.76 D, so the carrier rows of the whole transmitter are thin there (doc/attempts/sum_carrier_ss.md, attempts 14 to 16).

## Benches

Every bench of signoff/ludpulse.toml runs the whole transmitter with its supply through 0.5 ohms and 1 nH, every chip input through a kit buffer, and 200 fF at `out` and 100 pF in series with 50 ohm. The sleep, wake and ook benches add the sequencer as above. The code searches move the code pins with `alter`, which keeps the parsed circuit and its mismatch sample, start from each corner's code in the bench's search_start and take the first pulse as their first probe where they can. Every transient ends 2 ns after the last pulse that it measures, with its length taken from Stop and the measured carrier (benches/pulse_length.sp). The pulse benches step at most 10 ps: at 20 ps the 4.5 GHz swing at tt fell by 3.6% and the centre moved by 0.18% (hand runs of the pulse45 deck, 2026-12-21). The measurement code is in `model/` and is tested by `tests/`.

The CPU time below comes from the clean-clone run of `.ci/run` on 2026-12-22 at commit f516e83 (`git clone` with ../shared beside it, an empty HOME, 8 cores, timed with /usr/bin/time -v), taken from the file times of each run folder. Every ngspice run takes one thread, so a run's wall time is its CPU time. The fault rows give the wall time that signoff reports for each configuration's faults.

| Configuration | Bench or check | Runs | Longest run (s) | All runs (s) | Limit (min) |
|---|---|---|---|---|---|
| ludpulse | wake | 5 | 858 | 2415 | 50 |
| ludpulse | edges | 30 | 100 | 1641 | 8 |
| ludpulse | ook | 5 | 423 | 1334 | 30 |
| ludpulse | startup | 5 | 257 | 1171 | 30 |
| ludpulse | pulse35 | 5 | 194 | 839 | 25 |
| ludpulse | pulse40 | 5 | 196 | 811 | 25 |
| ludpulse | pulse45 | 5 | 245 | 773 | 25 |
| ludpulse | energy | 1 | 505 | 505 | 35 |
| ludpulse | seq_flow | 1 | 140 | 140 | 10 |
| ludpulse | sleep | 1 | 86 | 86 | 6 |
| ludpulse | seq_bench, seq_reset | 2 | 4 | 4 | 2, 1 |
| ludpulse | faults: output pair switches swapped (powerdown), arming count one short (sequencer_bench) | 2 | | 70 | |
| sum_block | sum_swing | 4 | 216 | 743 | 20 |
| counter_stage | stage_toggle | 4 | 82 | 293 | 20 |
| ring | ring_tuning | 4 | 59 | 193 | 12 |
| ring | fault: switch gate contact removed (lvs) | 1 | | 3 | |

The whole `.ci/run` took 185.3 CPU-minutes (10922 s user, 196 s system) and 28.9 minutes on 8 cores, with set-up, the flow's synthesis, the netlist compare, the tests and the drawn cells' checks, and its results table equals that of run `ludpulse7`. That is within 30 minutes, but over the plan's 130 CPU-minutes, and the longest run (wake at ff_m20C_1v98, 858 s) is over 10 minutes, so ci_time stands in signoff/pending. The same benches ran at about 2.2 times that speed earlier on the same machine: the clean-clone runs at 96e716f and 8a5b2b2 on 2026-12-22 took 82.5 and 84.8 CPU-minutes and 13.2 and 13.7 minutes, with wake at ff_85C_1v98 356 and 373 s, and no simulation changed between 8a5b2b2 and f516e83. The unchanged ring_tuning deck at ff_m20C_1v98 took 22 s beside seven other runs in the run at 96e716f, and 78 s alone after the run at f516e83. Every limit is at least three times its bench's longest run in the slower run as well as in the faster ones. The cuts that brought the CI from 171 to 208 CPU-minutes down to 91 were searches that start at each corner's code and take the first pulse as their first probe, transients that end 2 ns after the last pulse that they measure, the sequencer through d_cosim in wake and ook, and the mid-code pulse moved out of pulse40.

The block benches (`benches/ring_osc.sp`, `benches/sum_swing.sp`, `benches/slice.sp`, `benches/output_pair.sp`, `benches/oe_hold.sp` and `benches/envelope.sp`) judge no row and run one at a time, for example `make block BENCH=sum_swing CORNER=ss_m20C_1v62`. `benches/crossed.toml` holds the crossings of supply and temperature that the specification's ranges allow beyond the five corners of signoff/ludpulse.toml (tt at 1.62 and 1.98 V and -20 and 85 C, ss at 1.98 V, ff at 1.62 V, ss with res and cap low, ff with res and cap high, and ff_85C_1v98 for the leakage of `out`), with the drawn blocks extracted and the three pulse benches among its benches, run by hand outside CI with `signoff sim benches/crossed.toml BENCH --corner NAME`. Their figures are in doc/failures.md, Crossed corners.

## Documents

- doc/design_review.rst holds the review findings and what covers each.
- doc/failures.md notes each design failure met, with its cause and fix.
- doc/attempts/ records the attempts at each figure still missed.
