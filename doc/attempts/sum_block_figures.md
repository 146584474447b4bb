# Sum block figures as built (commit 9f3c80b), 2026-12-20

Block benches run by hand with the project's corner models (one ngspice process each); signoff runs
with `signoff sim`. The machine was shared with other runs, so two signoff runs hit the 8-minute
patience once (pulse35 at ff_m20C_1v98, rerun; energy, whose deck was then run to the end with ngspice
and read with `python3 -m model.post energy`).

## sum_swing (ring's own phases, code found for 4.5 GHz, all four slices on)

| figure | ss_85C_1v62 | ss_m20C_1v62 | tt_27C_1v80 | ff_m20C_1v98 |
|---|---|---|---|---|
| code / carrier (GHz) | 5 / 4.505 | 5 / 4.459 | 24 / 4.502 | 47 / 4.470 |
| swing_mv | 578 | 75 | 720 | 841 |
| maj duty / shortest half (%, ps) | 48.8 / 109 | 49.7 / 112 | 45.6 / 102 | 43.7 / 98 |
| lo_b duty / shortest half | 44.7 / 99 | 55.4 / 100 | 44.9 / 100 | 41.5 / 93 |
| gate_p duty (high = off) / shortest half | 21.2 / 44 | stuck low | 40.0 / 89 | 46.0 / 103 |
| gate_n duty (high = on) / shortest half | 53.3 / 104 | 5.6 / 9 | 53.3 / 104 | 58.0 / 94 |
| out duty / shortest half (ps, D) | 56.6 / 95 (0.86) | 72.0 / 15 (0.13) | 52.3 / 106 (0.96) | 49.0 / 110 (0.98) |

## slice (envelopes swept over one carrier period in six steps)

| corner | shortest half at out in each step (ps) | worst (ps, D) |
|---|---|---|
| ss_85C_1v62 (D 111 ps) | 89.4, 89.8, 88.3, 88.7, 89.1, 89.0 | 88.3, 0.79 |
| tt_27C_1v80 (D 111 ps) | 107.8, 98.4, 97.1, 94.9, 94.1, 90.9 | 90.9, 0.82 |

No step shows a runt: the worst is the steady half-cycle of the duty at out.

## output_pair

| figure | tt_27C_1v80 | ss_85C_1v62 | ss_m20C_1v62 | ff_m20C_1v98 |
|---|---|---|---|---|
| r_ohm | 57.0 | 90.0 | 227 | 35.5 |
| mid_pct (from half the supply) | -3.1 | +0.1 | -7.8 | -7.6 |
| pair_ma | 1.28 | 0.66 | 0.13 | 2.85 |

## Phase load

The combiner's load on each ring phase is its one 0.9/2.7 um inverter, as before: 4.4 fF with the
phase at a rail and 6.7 fF (tt) to 7.8 fF (ss_85C) at mid-rail, from an ac bench at 100 MHz.

## Whole transmitter

| run | code | centre_error_pct | bw_ghz | swing_mv | duty_pct | min_half_ps |
|---|---|---|---|---|---|---|
| pulse45 ss_85C_1v62 | 4 | -94.49 | 0.442 | 639.8 | 34.5 | 31.7 |
| pulse45 ss_m20C_1v62 (taper at P/N 2.6) | 4 | -73.97 | 1.876 | 4.0 | 55.6 | 1.8 |
| pulse35 ff_m20C_1v98 (taper at P/N 2.6) | 54 | +0.66 | 0.674 | 799.4 | 46.8 | 129.3 |
| pulse40 tt_27C_1v80 (taper at P/N 2.6) | 30 | +0.50 | 0.642 | 700.8 | 48.1 | 98.9 |
| energy tt_27C_1v80 (taper at P/N 2.6) | | 97.7 pJ a pulse, worst of the three centres | | | | |
