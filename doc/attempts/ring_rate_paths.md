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

## Attempt 4: a master-slave flop on ck and a local inverted clock

We tried to replace tspc_dff with a static master-slave flop whose clock inverter sits in the flop, so that q and q_b could leave the flop together. The figures in this section come from a shortened copy of the envelope bench: five settings (Start = 1, 4, 7 and 10 with Stop = Start + 2, then Start = 1 with Stop = 12), the code search started at code 22, the setup searches unchanged.

- A pass-gate master with q_b taken from the slave's storage node did not count. From Start = 4 on, the compare muxes hung three masters on q0_b, and when ck fell each master, still holding the previous count, shared its charge with q0_b. The slave's weak clocked hold left q0_b near 0.45 V, and bit 0 stopped toggling.
- A clocked-inverter master (d sees only gates) with one clocked-inverter slave driving q_b did not count either. The slave's two series pfets took about 250 ps to pull up q0_b with its 35 to 40 fF, q0_b was not settled when ck fell, and the hold then kept q0_b at about 0.75 V and q0 at about 0.9 V for the whole low half.
- A clocked-inverter master with one clocked-inverter slave for each output, each into a 4.5/2.5 um inverter, counted at every setting. Its setup was 198 ps for a falling d and 80 ps for a rising d. The counter paths were up to 567 ps, the start match 644 ps, the done path 804 ps and the first delay-line hop 284 ps, with no misplaced edge and a worst edge margin of 47 ps.
- Why it misses: the local inverted clock fell 60 to 80 ps after ck, whose own edge takes 133 ps from 10% to 90% at this corner, and every pull-up in the slaves waits for it. q0 rose 196 ps and q0_b fell 284 ps after ck, against 157 ps and 225 ps for tspc_dff, and the slower outputs also raise the setup, because the bench takes a d edge as taken when q is right 300 ps after ck.

## Attempt 5: q_b from stage3 of tspc_dff

A run of the unchanged design at Start = 4 showed where the bit 0 toggle path spends its time. For a rising q0, stage3 falls 60 ps after ck, q0 rises at 157 ps, q0_b falls at 225 ps and the toggle node at 264 ps. For a falling q0, stage2 falls at 60 ps, stage3 rises at 116 ps, q0 falls at 154 ps, q0_b rises at 261 ps and the toggle node at 321 ps. The TSPC core is fast, and the time goes to the two output inverters in series, each driving 25 to 30 fF.

- tspc_dff gained a q_b output, driven from stage3 through a 1.5/0.75 um inverter and a 4.5/2.5 um inverter, so q_b no longer waits for the q load. counter_stage lost its own q_b inverter and was redrawn. Every other tspc_dff has the new output unconnected.
- Figures from the shortened bench: bit 0 toggle 360 ps, bit 1 348 ps, bit 2 275 ps, bit 3 194 ps, next2 368 ps, next3 386 ps, bit flops 358 to 365 ps, stop match 305 ps, start match 273 ps, ENV0 347 ps, done 538 ps. The setups were 116 ps for a falling d and -1 ps for a rising d. No edge was misplaced, and the worst edge margin was 133 ps.
- A run of Start = 4 and Start = 10 that printed each direction separately put the latest falling arrivals at 240 to 250 ps (plus the 116 ps setup) and the latest rising arrivals at 305 to 323 ps (next3 at 353 ps), so both directions are over the budget.
- The full envelope bench (eleven settings, schematic with estimated wire loads) then gave the figures below. Every corner kept every envelope edge on its half-count.

| Corner | Counter paths | Envelope paths | Done path | Worst edge margin | Setup, falling d |
|---|---|---|---|---|---|
| ss_m20C_1v62 | 386 ps (next3), bit 0 360 ps | 365 ps (bit flops), ENV0 347 ps, stop match 314 ps | 538 ps | 132 ps | 116 ps |
| ss_85C_1v62 | 384 ps | 351 ps | 511 ps | 132 ps | 96 ps |
| tt_27C_1v80 | 263 ps | 243 ps | 369 ps | 87 ps | 65 ps |
| ff_m20C_1v98 | 189 ps | 180 ps | 291 ps | 61 ps | 48 ps |

- Against the unchanged design at ss_m20C_1v62, the bit 0 toggle fell from 394 to 360 ps, the worst bit flop from 395 to 365 ps, next3 from 394 to 386 ps and next2 from 374 to 368 ps. The start match (275 ps), stop match (314 ps) and ENV0 (347 ps) paths grew by 4 to 8 ps, because their flops carry the new inverter on stage3, and the done path stayed at 538 ps.
- Why it misses: the falling-d setup of 116 ps stays, and a rising d still passes two inverters and a pass gate after stage3. The change is kept because the worst path is 9 ps shorter at ss_m20C_1v62 (386 against 395 ps) and the edges still hold, but the budget is still missed by 65 ps on the bit flops and 86 ps on next3.
