# ludpulse

ludpulse is a duty-cycled IR-UWB impulse transmitter hard macro for SKY130. It sends one shaped pulse centred on 3.5, 4.0 or 4.5 GHz for each rising edge of `trig` into an AC-coupled 50 ohm load, and draws only leakage between pulses. A gated three-stage ring with a switched MIM bank sets the carrier, a TSPC counter and delay line build four staggered envelopes, and four NAND/NOR push-pull slices sum them into a staircase-shaped pulse on `out`. Every block is hand-written SPICE on the kit's 1.8 V devices.

```
 trig, tx_en, pd, prebias          code[5:0]                       start[3:0], stop[3:0]
        |                             |                                    |
  +-----v------+  run   +-------------v-------------+  pa  +--------+ q   +v-----------+
  | pulse_ctl  |------->| ring: head switch,        |----->|counter |---->| envelope   |
  | (static)   |<-done--| rest holds, 3 delay cells |      | (TSPC) |     | cmp, ENV0, |
  +-----+------+        +-----+--------+--------+---+      +--------+     | delay line |
        | oe                  pa       pb       pc                        +-----+------+
        |               +-----v--------v--------v------------------------+    | env[3:0]
        +-------------->| sum_block: majority combiner, 4 NAND/NOR       |<---+
                        | slices, diode-connected output pair            |----> out (pad)
                        +------------------------------------------------+
```

## Results

RESULTS_TABLE

## Getting started

A fresh machine needs the tools below. Two commands then cover the work:

```
make typical    # one pulse at tt_27C_1v80 on the 4.0 GHz code: centre, bandwidth and swing, spectrum in doc/pulse40_typical.png
make test       # the measurement tests, then `signoff run signoff/ludpulse.toml` whole, then signoff/pending
```

`.ci/run` installs the packages and runs `make test`.

The tools are ngspice (45 or newer), Python 3 with the packages in requirements.txt, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending, which lists every row and part not yet met or built, with its reason.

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
| delay_cell | spice/delay_cell.sp | inverter on `vr`, 124-unit segmented MIM bank decoded on vdd |
| ring | spice/ring.sp | three delay cells, head pfet, one rest hold a phase, delayed `pa` release |
| combiner | spice/combiner.sp | mirror majority of the three phases, buffer to the slices |
| pp_slice | spice/pp_slice.sp | enable latches, NAND2 and NOR2 predrivers, push-pull drivers |
| output_pair | spice/output_pair.sp | diode-connected pfet and nfet with switches |
| sum_block | spice/sum_block.sp | combiner, four slices and the output pair |
| clock_buffer | spice/clock_buffer.sp | `pa` to `ck` and `ck_b`, and dummies on `pb` and `pc` |
| tspc_dff, tspc_dffn | spice/tspc_dff.sp, spice/tspc_dffn.sp | TSPC flops with a reset that drives every dynamic node |
| counter_stage, counter | spice/counter_stage.sp, spice/counter.sp | 4-bit synchronous counter with look-ahead enables |
| count_decode | spice/count_decode.sp | static Start - 1 and Stop - 1 decode of the pins |
| envelope | spice/envelope.sp | registered matches, ENV0, three-stage delay line, `done` from flops |
| pulse_ctl | spice/pulse_ctl.sp | `trig` samples `tx_en` into `run`, cleared by `done` or `pd` |
| ludpulse_tx | spice/ludpulse_tx.sp | top level with 240 pF of decoupling, 180 pF of it damped |

The delay cell has a `vdd` port beside `vr`, because its bank code is decoded on the always-on supply.

## Benches

Every bench of signoff/ludpulse.toml runs the whole transmitter with its supply through 0.5 ohms and 1 nH, every input through a kit buffer, and the 200 fF and AC-coupled 50 ohm load. The measurement code is in `model/` and is tested by `tests/`.

CPU_TABLE

## Documents

- doc/design_review.rst holds the review findings and what covers each.
- doc/failures.md notes each design failure met, with its cause and fix.
