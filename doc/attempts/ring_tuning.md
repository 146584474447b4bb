# Ring tuning on the extracted ring

The ring_tuning row asks that the nearest code puts the carrier (three times the ring frequency) within 3% of 3.5, 4.0 and 4.5 GHz at every corner, on the extracted ring loaded by the combiner and the three clock buffers. The range closes only if the cell delay at code 0 is short enough at the slow corners and the delay at code 63 long enough at the fast one:

| Budget | Limit | Reason |
|---|---|---|
| D(0), ss_85C_1v62 and ss_m20C_1v62 | <= 106 ps | 4.5 GHz needs 111 ps |
| D(63), ff_m20C_1v98 | >= 150 ps | 3.5 GHz needs 143 ps |
| code step near the three centres | <= 4% | nearest code within 2% |

The ratio D(63) at ff over D(0) at ss must therefore be at least 1.29, and 1.42 with the budgets' margins. A stronger inverter moves both delays down but lowers the ratio, because at code 0 its own load grows with it while at code 63 the bank dominates. Only loads that are present at code 0 and gone or small at code 63 raise the ratio: the phase wiring to fixed nets, the bottom plates' capacitance to fixed nets, and the switch junctions left in series with each off unit.

All figures below are from the extracted ring (Magic, capacitance only) with benches/ring_tuning.sp through `signoff sim` or `signoff run`. Wiring is per phase net, totals and the part to fixed nets (supplies, code lines, `vr`).

## Previous drawing

The first drawing ran `pa`, `pb` and `pc` on met3 tracks, each between two vss shields over the whole span, with one met4 top plate over each bank.

| Attempt | Change | tt | ss_85C_1v62 | ss_m20C_1v62 | ff_m20C_1v98 |
|---|---|---|---|---|---|
| P1 | switches under their groups, one top plate over each bank | | | | |
| P2 | in and out drops kept 3 um apart | | | | |
| P3 | verticals moved out from under the plates | -0.69% (codes 3/9/18, 4.80 GHz at code 0) | -26.7% (codes 0/0/0, 3.30 GHz) | -27.6% (0/0/0, 3.26 GHz) | -0.42% (29/37/44, 6.73 GHz) |

P3 moved the tt code 0 carrier from 4.39 to 4.80 GHz. The row still missed at both ss corners by about 27%. Each phase net carried about 73.7 fF of wiring (34 fF of it to fixed nets), and each cell's bottom plates about 31 fF to fixed nets, which stays in series with every off switch.

## Attempts on this drawing

### 1. Phases without shields

The vss shields between the phases were removed. The three phase tracks now sit at an equal 2.5 um pitch, 3 um from the vss track above and the bus below. The met4 top plate was also cut into one strip a column.

- `pa` went from 73.7 to 56.8 fF (fixed nets 28.7 to 22.4 fF). The bottom plates kept 30.4 fF a cell to fixed nets.
- ss_85C_1v62: D(0) 149 ps (3.35 GHz at code 0), centre error -25.5%. ff_m20C_1v98: D(0) 72.8 ps, D(63) 208 ps, codes 33/39/47, +0.63%. tt and ss_m20C_1v62 were not run.
- It missed because the shields were only a small part of the load to fixed nets. By Magic's coefficients a 100 um met3 track alone has about 9 fF of fringe to the substrate.

We then removed the extracted capacitances one group at a time from the netlist at ss_85C_1v62, code 0. Without the phases' capacitance to fixed nets D(0) went from 149 to 124 ps. Without the bottom plates' capacitance to fixed nets it went to 121 ps, and without both to 96 ps. Bottom plates drawn as one island a unit, joined by narrow straps, raised the plates' load to fixed nets from 30.4 to 31.5 fF, because Magic's fringe term (41 aF/um of edge) outweighs the area term (12 aF/um2). That change was dropped.

### 2. Stronger inverter in four fingers

The inverter went from 3.4/13.4 um to 5.0/19.6 um in four fingers.

- ss_85C_1v62: D(0) 118.7 ps (4.21 GHz), codes 0/2/9, centre error -6.4%. D(63) 445 ps.
- The same width scaled in the extracted netlist had given 110 ps. An operating point at ss_85C_1v62 showed the 1.25 um nfet fingers about 6% weaker per um than 2.55 um ones in the kit's models.

### 3. Inverter in two wide fingers, top plate whole again

The inverter became 5.2/20 um in two fingers. The met4 top plate went back to one sheet over each bank, because its overlap with the bottom plates adds to a group's capacitance when its switch is on (`pa` 72.7 fF in all, 24.7 fF to fixed nets).

- ss_85C_1v62: D(0) 111.4 ps (4.49 GHz), codes 0/5/12, centre error -0.89%.
- ff_m20C_1v98: D(0) 56.1 ps, D(63) 150.9 ps, codes 49/54/60, centre error +1.49%.
- Both corners met the row but D(0) missed its 106 ps budget with no margin left at ss_m20C_1v62. The ratio D(63)/D(0) was 1.35.

Scaling every bank switch in the extracted netlist (never below 0.42 um) gave:

| Switch width | D(0), ss_85C_1v62 | D(63), ff_m20C_1v98 |
|---|---|---|
| 0.45 um a unit | 111.4 ps | 150.9 ps |
| 0.30 um a unit | 104.9 ps | 150.2 ps |
| 0.225 um a unit | 101.4 ps | 149.4 ps |
| 0.16 um a unit | 98.7 ps | 148.0 ps |

The junction of an off switch is the largest part of the code 0 load, while the on resistance barely shortens the delay at code 63 (by hand, a unit behind 0.225 um at ff has a time constant near 9 ps against a D of 150 ps). Halving the switches raises the ratio to 1.47.

### 4. Narrower switches, inverter trimmed back

Every switch became 0.225 um a unit (the two single units stay at 0.42 um, the kit's minimum), and the inverter 4.9/19.3 um in two fingers to give D(63) some margin at ff.

| Corner | Codes 4.5/4.0/3.5 GHz | Errors | Code 0 carrier | D(0) | D(63) | Largest step | centre_error_pct |
|---|---|---|---|---|---|---|---|
| tt_27C_1v80 | 25/34/40 | +0.75/-1.02/-1.57% | 6.93 GHz | 72.1 ps | 256 ps | 3.2% | -1.57 |
| ss_85C_1v62 | 3/8/15 | +1.04/+0.93/-0.29% | 4.87 GHz | 102.8 ps | 438 ps | 3.0% | +1.04 |
| ss_m20C_1v62 | 3/7/13 | -1.01/+0.63/+0.28% | 4.83 GHz | 103.6 ps | 454 ps | 2.7% | -1.01 |
| ff_m20C_1v98 | 49/53/58 | +0.62/+0.08/+0.34% | 9.49 GHz | 52.7 ps | 156 ps | 3.7% | +0.62 |

The row and every budget were met. The schematic ring_osc bench then showed that the larger inverter fought the `pa` hold during the precharge. At ff_m20C_1v98 `pa` rose to 0.83 V while held (0.43 V before), `pb` was 0.84 V at its release (0.99 V before), and the first ring period was 6.2% long (0.8% before).

### 5. Holds and head switch

These were run on the schematic with ring_osc at ff_m20C_1v98.

| Change | `pa` while held | First period | vr drop | First edge after `run` |
|---|---|---|---|---|
| previous drawing (3.4/13.4 um inverter) | 0.43 V | +0.8% | 1.2% | 496 ps |
| attempt 4 | 0.83 V | +6.2% | 1.7% | 479 ps |
| holds 7.6 to 11.2 um | 0.52 V | +3.6% | 1.7% | 522 ps |
| and head 190 to 274 um | 0.62 V | +5.2% | 1.1% | 633 ps |
| holds 14.4 um, head 190 um | 0.38 V | +3.2% | 1.7% | 554 ps |

A wider head lowered the drop on `vr` but loaded `run_b`, which slowed the precharge and lengthened the first period, so the head stayed at 190 um. Holds of 14.4 um keep `pa` lower than in the previous drawing. Their drains added about 2 fF to each phase, and D(0) rose to 106.3 ps at ss_85C_1v62 and 107.2 ps at ss_m20C_1v62 (row met, -0.37 to +0.88%).

### 6. Inverter at 5.2/20 um

The inverter went back to 5.2/20 um in two fingers to bring D(0) under its budget again with the wider holds. This is the state signed off.

| Corner | Codes 4.5/4.0/3.5 GHz | Errors | Code 0 carrier | D(0) | D(63) | Largest step | centre_error_pct |
|---|---|---|---|---|---|---|---|
| tt_27C_1v80 | 27/35/40 | -0.40/-0.62/+1.02% | 6.95 GHz | 72.0 ps | 247 ps | 2.1% | +1.02 |
| ss_85C_1v62 | 4/9/16 | -1.37/-0.21/+0.16% | 4.87 GHz | 102.6 ps | 421 ps | 2.9% | -1.37 |
| ss_m20C_1v62 | 3/8/14 | -0.63/-0.59/-0.27% | 4.83 GHz | 103.6 ps | 437 ps | 2.6% | -0.63 |
| ff_m20C_1v98 | 50/54/60 | -0.36/+0.81/-0.74% | 9.52 GHz | 52.5 ps | 151 ps | 3.7% | +0.81 |

The start-up figures of this state come from ring_osc on the schematic:

| Corner | `pa` while held | `pb` at release | First period | vr drop | First edge after `run` | Duty at code 0 |
|---|---|---|---|---|---|---|
| ff_m20C_1v98, previous drawing | 0.43 V | 0.99 V | +0.8% | 1.2% | 496 ps | 52.0% |
| ff_m20C_1v98 | 0.40 V | 0.99 V | +3.5% | 1.7% | 553 ps | 51.8% |
| ss_m20C_1v62, previous drawing | 0.44 V | 1.02 V | +0.4% | 0.9% | 1061 ps | 46.9% |
| ss_m20C_1v62 | 0.57 V | 1.02 V | +2.1% | 1.4% | 1157 ps | 46.5% |

The largest step is the carrier difference between the two codes on either side of a centre. Each phase carries 73.1 to 73.6 fF of wiring, 22.2 to 25.1 fF of it to fixed nets, and ring.wiring_fF (all nets of the ring) is 1923 fF against 1927 fF for the previous drawing. DRC, LVS, extraction and the planted switch-gate fault pass. The combiner in this run was the present one behind a wrapper with the new port list (`pa pb pc lo_b vdd vss`), and each phase sees the same single 0.9/2.7 um inverter in both.

## What stays open

- The phase wiring is 73.1 to 73.6 fF a phase in all and 22.2 to 25.1 fF to fixed nets, far above the 10 fF of the plan. The equal-length rule makes every phase span two cell pitches (about 100 um of met3), whose fringe alone is about 9 fF. The drops from each cell to the bus and from the holds up to it add about as much again. Getting near 10 fF needs a floorplan with shorter cells or phases that leave each cell at its own end.
- `pb` has the other two phases as neighbours, while `pa` has the vss track and `pc` the first code line at 3 um. The totals agree within 0.7%, but the parts to fixed nets differ by 3 fF.
- The largest code step at ff_m20C_1v98 is 3.7%, close to the 4% budget, and D(63) at ff_m20C_1v98 is 151 ps against 150 ps.
- The first ring period after `run` is 3.5% long at ff_m20C_1v98 and 2.1% at ss_m20C_1v62 on the schematic, against 0.8% and 0.4% before the inverter grew. It follows the larger current drawn on `vr` in the first cycle. The startup row of the whole transmitter was not run here and must show whether the carrier settles within 2% by its third period.
- `pa` rises to 0.57 V while held at ss_m20C_1v62 (0.44 V before).
