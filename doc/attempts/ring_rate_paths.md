# Ring-rate paths within 300 ps

The budget is that every path clocked at the ring rate, one TSPC flop, one gate and the next flop's setup, takes at most 300 ps at ss_m20C_1v62 on the 4.5 GHz code (45% of the 666 ps ring period). The figure is still missed. The envelope edges land on their half-counts with margin, and the delay-line hops meet their own 250 ps budget.

All figures below are from the schematic with estimated wire loads, from the envelope block bench (benches/envelope.sp) on the ring's own phase at code 5, Start = 1 to 10 with Stop = Start + 2 and Start = 1 with Stop = 12. A path's delay is the latest arrival at the capture node in any count, from the rising ck edge that opens the count, plus the setup of that edge's direction. The setups come from a spare tspc_dff and tspc_dffn on the real ck.

## Floor set by the TSPC flop

The bench measured the tspc_dff setup at 116 ps for a falling d and -6 ps for a rising d. The fastest path of the counter, a flop through one pass gate into the next flop's d (bits 2 and 3, whose toggle enables are registered), is 267 ps. A launching TSPC flop and a capturing tspc_dff therefore take about 270 ps on their own, which leaves about 30 ps for the one gate. No path with a real gate fits while tspc_dff is both the launching and the capturing flop. The counter's own bit 0 toggle path (flop, the q_b inverter of counter_stage, a pass gate and a setup) is 394 ps, and counter_stage and tspc_dff are kept unchanged because bit 0 is being drawn.

## Attempt 1: match one count early, as planned

- q against Start - 1 and Stop - 1 through pass-gate muxes of q and q_b, a NOR4 with four pfets in series, a tspc_dff per match, and an OAI21 behind an inverter for ENV0.
- Figure: 579 ps for the compare path in the design review. The earlier envelope bench, on a trimmed kit-buffer clock, put the stop match's rise 473 ps after the launching edge, and the setup adds about 106 ps.
- Why it misses: the path holds the flop, the q_b inverter, the pass gate and a four-high pfet stack, and the ENV0 flop sees two gates behind start_hit.

## Attempt 2: match two counts ahead, gates in the flops' first stage

- Start - 2 and Stop - 2 are decoded from the pins. A row of bit flops registers q == Start - 2 bit by bit (a tspc_dff behind each pass-gate mux). The start match is ANDed in the first stage of its own TSPC flop, with a first-count flag for Start = 1, where Start - 2 wraps to 15. The stop match is a NAND4 into a tspc_dff. ENV0's set, hold and clear are one AOI in the first stage of its own flop.
- Figures, with attempt 3 in place: start match 267 ps, stop match 306 ps, ENV0 343 ps, bit flops 343 to 395 ps (bit 0 is the worst). Before attempt 3, with the flop delay line and the 111 ps falling-d setup added in both directions, the bit flops were 337 to 374 ps and the stop match 300 ps.
- Why it misses: each bit flop sees the same flop, q_b inverter and pass gate as the counter's bit 0 toggle, so it takes about as long (394 ps). The ENV0 and stop-match paths each carry a TSPC flop, one gate and the 116 ps setup.

## Attempt 3: look-ahead enables as single gates

- next2 and next3, the data of the counter's registered toggle enables, were pass-gate muxes in series (q1 through a gate of q0_b, then through a gate of q2). They became NOR2(q0, q1_b) and NOR3(q0, q1_b, q2_b).
- Figures: next3 fell from 433 to 394 ps, next2 rose from 348 to 374 ps (the earlier figures with the 111 ps setup in both directions) (its pfet stack and the larger load on q0 and q1_b), and the bit 0 toggle path rose from 374 to 394 ps with that load.
- Why it misses: the NOR inputs q1_b and q2_b are counter_stage inverter outputs, so each path is still a flop, an inverter and a gate.

## What would meet it

We see no gate-level fix while tspc_dff stays; only a faster flop can meet it. A positive-edge flop with a stronger first stage for a falling d, or a latch-based compare that lends the gate the low half of ck, would have to replace tspc_dff in counter_stage and in the bit flops. That changes the drawn counter stage, so it is left to the owner of that cell.
