Design review
=============

The plan was reviewed before design work by hand calculation against the kit's model files and the
sky130_fd_sc_hd Liberty tables. Nothing was simulated in the review itself. A second reading of the
plan and the specification added DR11 to DR14. The first landed circuit was then reviewed by reading
its netlists and by a whole-transmitter run with inner nodes saved (DR15 to DR18), and the changed plan
was read once more (DR19 to DR27). The landing with the ring, counter stage and sum block drawn was
reviewed by reading and by measuring the kit's gates at the four corners, and its changed plan was read
by one more reviewer (DR28 to DR40). Every finding below names the bench or row that covers it and says
plainly where no run covers it yet. Figures quoted here name their run and whether they come from the
schematic or the extracted layout.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A binary 6-bit MIM bank cannot give both range and step. A 4% step at 4.5 GHz at ss leaves
       D(63) at ff_m20C_1v98 near 110 to 116 ps, so 3.5 and 4.0 GHz are out of reach there.
     - serious
     - Segmented bank in ``delay_cell``: c5..c4 pick one of four segments and c3..c0 the step of
       1, 1, 2 or 4 units, 124 units a cell, monotonic, built from series switches with no decode.
     - Rows centre_3g5, centre_4g0 and centre_4g5 at every corner (pulse35, pulse40, pulse45).
       The delay-versus-code sweep of ``benches/ring_osc.sp``.
   * - DR2
     - At ss_m20C_1v62 on the 4.5 GHz code the compare, AND and set/clear path after q takes 600 to
       985 ps against a 666 ps ring period, so ENV0 is set a count late.
     - serious
     - Matches registered one count early against Start - 1 and Stop - 1, each a single four-input
       gate on q or q_b. Look-ahead toggle enables. Every ring-rate path is one flop, one gate and a
       setup.
     - Row mismatch_edges (edges bench, 15 samples at each ss corner) with its worst_margin_ps.
   * - DR3
     - 20 pF of decoupling with the bench's 1 nH rings at 1.13 GHz with Q near 14, and the step at
       ``run`` moves the carrier period by 3.8% at ss for 9 to 11 periods.
     - serious
     - 240 pF of nfet gate decoupling in ``ludpulse_tx``, 180 pF of it behind 2 ohms of kit poly,
       for a resonance near 0.36 GHz with Q near 1 (calculated).
     - Row startup at every corner: 44 periods at tt and both ss corners in run ``ludpulse5``, from
       the line coupling of DR34 (pending). The startup bench prints supply_step_mv: 13.7 mV at
       ss_m20C_1v62 and 14.3 mV at ss_85C_1v62 in the same run, over the 8 mV budget (pending as
       supply_step).
   * - DR4
     - The first CPU budget came to about 248 CPU-minutes, over what a 2-core CI finishes in
       120 minutes.
     - serious
     - Per-bench budgets, searches and their pulses in one ngspice process, faults aimed at short
       rows, no run over 8 minutes.
     - The CPU time of every bench, read from the sign-off logs and listed in the README.
   * - DR5
     - Drivers sized for 400 mV at tt give 232 to 293 mV at ss_m20C_1v62.
     - moderate
     - Drivers sized for 330 mV at ss_m20C_1v62.
     - Rows swing_3g5, swing_4g0 and swing_4g5 at every corner. Row energy.
   * - DR6
     - The majority's duty follows the kit's rise to fall ratio, which moves by 1.5 between the two
       ss corners, so 50 +/- 5% cannot hold.
     - moderate
     - Budget 50 +/- 8% at ``out``, with the delay cell balanced between the ss corners.
     - Project rows carrier_duty_3g5, _4g0 and _4g5 (42 to 58%): 32.7 to 54.1% over the corners in
       run ``ludpulse6``, missed at both ss corners (pending). The model will take the duty from the
       same benches.
   * - DR7
     - The envelope path is longer than the LO path by an amount that scales 2.6 times over the
       corners, so envelope steps make runt half-cycles somewhere.
     - moderate
     - Each slice latches its PMOS enable while its PMOS driver is idle and its NMOS enable while its
       NMOS driver is idle.
     - Project rows carrier_half_cycle_3g5, _4g0 and _4g5 (at least 0.8 D): 0.86 to 0.93 D at tt
       and ff_m20C_1v98, and down to 0.21 D at ss_85C_1v62, in run ``ludpulse6`` (pending).
   * - DR8
     - A decode of q = 15 glitches at 7 to 8, 11 to 12 and 13 to 14 and clears ``run`` mid-pulse.
     - moderate
     - ``done`` comes from a falling-edge flop that samples the end of ENV3 or q = 15.
     - The startup bench (Start = 1, Stop = 12) prints pulse_counts at every corner: 14.6 to 15.6
       counts in run ``ludpulse5``, so no pulse was cut at 7 to 8.
   * - DR9
     - Stop = Start + 1 misses the swing and a spacing of four narrows the pulse below 0.5 GHz.
     - moderate
     - The product setting is Stop = Start + 2 with 1 <= Start <= 10.
     - Every product bench runs Start = 1, Stop = 3. The spacing sweep is not built yet.
   * - DR10
     - With the target midway between codes, a code picked on the free-running carrier can be over
       3% off on the real pulse.
     - moderate
     - The search brackets the target on the carrier period, then both codes are pulsed and the
       nearer measured centre is kept, in one ngspice process.
     - Rows centre_3g5, centre_4g0 and centre_4g5 (``benches/code_search.sp``,
       ``benches/pulse_search.sp``).
   * - DR11
     - The wake row ran at the mid code, which is about 2.1 GHz at ss_m20C_1v62 and 7 GHz at
       ff_m20C_1v98, so a first pulse more than 2% off at 4.5 GHz could pass.
     - moderate
     - The wake bench searches the 4.5 GHz code of each corner and runs Start = 1.
     - Row wake at every corner: met at tt, both ss corners and ff_m20C_1v98 and 3.74% at
       ff_85C_1v98 in run ``ludpulse7`` (pending, DR41 and DR42). The 3.5 GHz wake sweep is not
       built yet.
   * - DR12
     - At rest only ``pa`` was driven. ``pb`` and ``pc`` decayed with ``vr``, so the first countable
       edge depended on the rest time.
     - moderate
     - Each phase has its own pull-down while ``run`` is low. On ``run`` the ``pb`` and ``pc``
       pull-downs release with the head switch and the ``pa`` precharge releases after a short
       delay, so ``pb`` is high and ``pc`` low when ``pa`` rises first.
     - The startup bench prints first_edge_ps and rest_shift_ps (a start after 25 ns of rest against
       one from the operating point): 0.65 to 3.4 ps at the four corners in run ``ludpulse5``. The
       project row ring_rest_start holds it within 5 ps at every corner.
   * - DR13
     - The node budget had no wire. Some 250 um of bank wiring per phase closes the tuning range
       after extraction.
     - moderate
     - A 10 fF estimated wire load on each phase node in the schematic. The bank is to be redrawn
       with larger unit groups once the layout gives the real wiring.
     - The drawn ring is extracted in every row bench. Row ring_tuning of signoff/ring.toml, and the
       centre rows at every corner in run ``ludpulse7``: met at tt and ff_m20C_1v98 on all three
       centres, missed at both ss corners (DR28 and DR41) and at 4.5 GHz at ff_85C_1v98 (DR42).
   * - DR14
     - In READY with no pulse, ``out`` floats on the coupling capacitor and leaks towards a rail, so
       the next pulse carries a baseline step. ``prebias`` ran only on leaving SLEEP.
     - moderate
     - The sequencer repeats ``prebias`` after a maximum idle time in READY set from the 85 C leakage
       of ``out``. DR19 changed the re-arm so that it leaves ``tx_en`` and ``ready`` alone.
     - The sequencer re-arms after 14 idle clocks in READY, half the time (in whole clocks) that
       leakage of 17.9 mV/us (out_leak on the crossed corners, ff_85C_1v98, drawn sum block
       extracted) takes to move ``out`` by 15 mV. The sequencer bench checks every re-arm against
       its reference model with a short limit and with the product's 14 clocks.

   * - DR15
     - At ss_85C_1v62 on the 4.5 GHz code the pull-down and pull-up of the majority node overlapped by
       about 40 ps each half-cycle, and the seven-stage buffer swallowed the 89 ps high time, so no
       4.0 or 4.5 GHz carrier reached ``out`` at the ss corners.
     - serious
     - The carrier is no longer carried as a 4.5 GHz square wave. The combiner squares each phase and
       drives three lines at the ring rate to the slices. Each slice has a pfet driver for each
       carrier-high state of the ring and an nfet driver for each low state, each gated by a static
       NAND3 of two phases and its enable, so every driver edge is one line edge through two gates.
       A taper at fan-out 3 to 4, and the six-stage taper at fan-out 1.6 that followed it, lost the
       carrier at the ss corners (doc/attempts/sum_carrier_ss.md).
     - Rows centre, bandwidth, swing, wake and function at both ss corners, and the project rows
       carrier_duty and carrier_half_cycle. The sum_swing bench prints the width of every driver
       window, the overlap of a pfet and an nfet driver, and the duty and shortest half-cycle at
       ``out``.
   * - DR16
     - The sum block's own bench fed its phases through kit buffers, whose sharp edges passed a
       carrier that the ring's slow phases did not.
     - serious
     - Block benches are driven by their real neighbours. The sum_swing bench runs the ring with its
       clock buffers at the corner's 4.5 GHz code, and the envelope bench runs the ring, clock buffer,
       counter and ``pulse_ctl``.
     - signoff/sum_block.toml runs sum_swing on the extracted ring at every corner. The envelope
       block bench (``make block BENCH=envelope``).
   * - DR17
     - The envelope's ring-rate compare path was 579 ps at ss_m20C_1v62 against 300 ps, and one of
       30 mismatch samples put three edges a count late.
     - serious
     - Matches are taken two counts ahead in bit flops and ANDed inside the match flop's first stage,
       ENV0 is set and cleared inside its own flop, the look-ahead enables are NOR gates and the
       delay line is three latches.
     - Row mismatch_edges with worst_margin_ps for every sample. The envelope bench prints every
       path against 300 ps. The budget itself is still missed (394 ps at ss_m20C_1v62) and stands on
       the pending list with its attempts.
   * - DR18
     - A clean clone on a machine 1.9 times slower timed out the energy, startup and wake runs at
       their 8-minute limit.
     - serious
     - The searches move the code pins with alter instead of parsing the macro again at each step,
       and every bench's limit is at least three times its longest run here.
     - CI on a clean clone. The README lists each bench's CPU time.
   * - DR19
     - A re-arm that drops ``tx_en`` for four clocks blanks at least one 100 ns symbol.
     - serious
     - The re-arm raises ``prebias`` only.
     - Row sequencer_bench: 0 failures in run ``ludpulse5``, with re-arms landing on a 1 and
       ``tx_en`` and ``ready`` compared at every clock edge and input change. The wake and ook benches
       run through a re-arm on the gate-level netlist.
   * - DR20
     - Each slice latch closed on the same ``lo_b`` edge that started its driver, so a late envelope
       edge shortened the first half-cycle.
     - serious
     - Each driver window has its own enable latch, shut through the window and the ring state
       before it, so an envelope edge settles a whole half-cycle before the window it opens or
       closes. The latch stores on a small inverter and two inverters drive the window's enable,
       because a pass gate straight onto the NAND3 charged it over several windows in the whole
       transmitter, which the block bench with buffered envelopes did not show.
     - Project rows carrier_half_cycle_3g5, _4g0 and _4g5 (at least 0.8 D). The slice block bench
       sweeps the envelope's arrival over one carrier period in six steps. In run ``ludpulse6`` the
       rows are met at tt and ff_m20C_1v98 (0.86 to 0.93 D) and missed at the ss corners. Run
       ``ludpulse3`` had found 0.14 D at 4.5 GHz at ff_m20C_1v98 on code 48, where runs ``ludpulse5``
       and ``ludpulse6`` chose code 49 and 48. At ff a latch that shuts as an envelope edge arrives
       is left part-way, but restoring it by hand did not remove the runt, so its cause is not fully
       traced (pending).
   * - DR21
     - A gate-level sequencer in the wake and ook benches would about double their cost.
     - serious
     - Time one wake run with the netlist first, and allow d_cosim behind kit buffers.
     - One wake run each way at a fixed code, each beside three other runs (2026-12-21): 493 s at tt
       with the transistor netlist and 323 s through d_cosim with ``xtrtol=7``, and 854 s against
       593 s at ff_m20C_1v98. The
       wake and ook benches run d_cosim, and the sleep bench the transistor netlist. The CPU table in
       the README gives each bench's time.
   * - DR22
     - Yosys write_spice writes pins in Liberty's order without supplies, which wires the kit's cells
       wrong.
     - serious
     - Instances written by pin name from the kit's subcircuit lines, compared in netgen.
     - ``make seq_netlist`` (``flow/write_spice.py`` with its tests, and netgen against the Verilog
       netlist with supplies from the kit's LEF), which ``make test`` runs before sign-off. Row
       powerdown runs the transistor netlist.
   * - DR23
     - A missing via in an array on ``vr`` changes nothing that LVS or a capacitance extraction
       sees.
     - moderate
     - The layout fault removes the poly contact of one MIM group's switch gate, which opens that
       gate.
     - The fault ``tests/faults/ring_switch_gate_contact.patch`` in signoff/ring.toml, caught by
       lvs.
   * - DR24
     - A 10 ps overlap limit cannot hold at an inverter driven by a slow ring node.
     - moderate
     - The limit applies to separately driven pull-up and pull-down paths of one node.
     - The carrier path has no such paths: every node is the output of a static complementary gate.
       The pfet and nfet drivers of a slice are separate nodes. They are both past mid-rail for 13 to
       26 ps around each carrier edge on the drawn sum block, extracted, which sum_swing prints as
       overlap_ps (pending as carrier_path).
   * - DR25
     - Energy grows with Start, so Start = 10 could pass 120 pJ at 3.5 GHz.
     - moderate
     - The product setting is Start = 1. The datasheet gives energy against Start.
     - Row energy at Start = 1. The sweep against Start is not built (pending).
   * - DR26
     - The output pair was about 100 ohms, not the technique's 50 ohms.
     - moderate
     - Both sides of the pair are 1.8 times wider.
     - The output_pair block bench prints r_ohm and mid_pct.
   * - DR27
     - At 57% duty the second harmonic sat only 14 dB under the peak.
     - moderate
     - Duty 50 +/- 8% at every corner as a project row, aim 50 +/- 3%.
     - Project rows carrier_duty_3g5, _4g0 and _4g5. The pulse benches print harmonic2_dbc.
   * - DR28
     - At ss_85C_1v62 the 4.0 and 4.5 GHz carriers leave ``out`` near 35% duty and the spectrum
       peaks near 0.24 GHz. At ss_m20C_1v62 the 4.5 GHz swing is 212 mV. The windows are NAND3 gates
       fed through a 340 to 370 ps line path.
     - serious
     - The carrier path rules of the plan (one carrier-rate gate, equal paths, lines loaded by the
       gating gates only). The sum block is to be rebuilt under them.
     - Rows centre, bandwidth, swing and wake at both ss corners and the project rows carrier_duty
       and carrier_half_cycle. Not met: every centre and bandwidth row at both ss corners (DR41), the
       duty at 32.7 to 40.0% there, swing_4g5 at 211 mV at ss_m20C_1v62, and half-cycles down to
       0.21 D, in run ``ludpulse6`` (pending).
   * - DR29
     - Energy is 143.7 pJ at tt, 103 pJ of it in the sum block, which switches 11.5 pJ a ring period
       with every slice off.
     - serious
     - A disabled slice switches nothing at the ring or carrier rate.
     - Row energy: 148.8 pJ at tt in run ``ludpulse7``, after the pfet drivers were widened for
       DR41 (pending). The slice rebuild has not started.
   * - DR30
     - The whole CI took 208 CPU-minutes on 8 cores.
     - serious
     - CI within 130 CPU-minutes and no run over 10 minutes. Searches start from each corner's code
       and take the first pulse as their first probe, decks stop 2 ns after the last pulse that they
       measure, and wake and ook run the sequencer through d_cosim.
     - The CPU table in the README: 185.3 CPU-minutes and 28.9 minutes on 8 cores in the
       clean-clone run at f516e83, wake 858 s (pending as ci_time). The runs at 96e716f and 8a5b2b2, with the
       same simulations on the same machine running faster, took 82.5 and 84.8 CPU-minutes.
   * - DR31
     - ``make typical`` on a fresh clone stopped for the missing layout and then for matplotlib.
     - serious
     - ``make typical`` and ``make test`` install the Python packages from requirements.txt and draw
       the layout before they run.
     - ``make typical`` on a fresh clone with an empty HOME (2026-12-21): exit 0 in 180 s, code 32,
       +0.86%, 0.78 GHz and 716 mV, as in run ``ludpulse6``.
   * - DR32
     - A fixed 12 ns transient gives no figure for a pulse with Start = 10.
     - moderate
     - Every bench that takes Start sizes its transient from Stop and the measured carrier
       (``benches/pulse_length.sp``).
     - ``make start10``, one pulse45 run at Start = 10 and Stop = 12 at tt (2026-12-22): -0.72%,
       0.90 GHz and 643 mV, against -0.57%, 0.90 GHz and 651 mV at Start = 1 in run
       ``ludpulse7``.
   * - DR33
     - ``oe`` dropped for about 0.35 ns between ``prebias`` falling and ``run`` rising.
     - moderate
     - ``pulse_ctl`` releases ``oe`` only a long-channel delay after ``prebias`` falls: 1.5 ns at
       ff_m20C_1v98 to 3.9 ns at ss_85C_1v62, against 0.35 to 0.5 ns from trig to ``run``.
     - The oe_hold block bench (``make block BENCH=oe_hold``) sweeps trig from 0.3 ns before to
       0.5 ns after the end of ``prebias`` with no dip of ``oe`` at the four corners. The ook bench
       sends its fourth trig, a one, as a re-arm ends and prints prebias_end_step_mv: 10.2 to 13.3 mV
       over the five corners in run ``ludpulse7``, with no missing or extra pulse. No run with the
       earlier ``pulse_ctl`` was made for comparison.
   * - DR34
     - The start-up row misses (44 periods) from unequal coupling between the lines, and the supply
       steps 13.5 to 28 mV at ``run``.
     - moderate
     - Short lines that couple equally, with the sum block redrawn.
     - Row startup and its supply_step_mv: 44 periods at tt and both ss corners and a supply step of
       13.8 to 25.3 mV in run ``ludpulse7`` (pending).
   * - DR35
     - The review table gave the start-up row as met and said that no row limits the duty or the
       shortest half-cycle.
     - moderate
     - Each row names the run that covers it now.
     - This table, read against runs ``ludpulse5`` and ``ludpulse6``, and its rows on wake, the
       centres, energy, start-up and the re-arm against run ``ludpulse7``.
   * - DR36
     - At ss_m20C_1v62 the 4.5 GHz pulse is found only at code 0, so D(0) is about 111 ps against
       106 ps.
     - serious
     - No ring node carries more than now, and the code-0 margin is to be restored to 5%.
     - The pulse45 code at both ss corners: code 0 at both in run ``ludpulse6`` (not restored,
       pending with the carrier path).
   * - DR37
     - A ring-to-line-to-gate path takes at least 280 ps at ss_m20C_1v62, so 150 ps cannot be met.
     - serious
     - Paths of equal depth and load, at most 300 ps at ss_m20C_1v62, rise-to-fall difference
       printed.
     - Not covered yet: the sum block bench prints no path figures until the slice is rebuilt
       (pending as carrier_path).
   * - DR38
     - No NAND2 window orientation gives 0.8 to 1.2 D at both ss corners.
     - moderate
     - A window gate stays only where the sum block bench shows it within 0.8 to 1.2 D at all four
       corners.
     - Not covered yet: the slices still use NAND3 windows (pending as carrier_path).
   * - DR39
     - At the benches' lowest times the rows and faults came to about 190 CPU-minutes.
     - serious
     - CI within 130 CPU-minutes as measured here, itemised by bench with faults and drawn cells.
     - The CPU table in the README, itemised by bench and fault: 185.3 CPU-minutes in the
       clean-clone run at f516e83 (pending as ci_time), and 82.5 at 96e716f with the same
       simulations on the same machine running faster.
   * - DR40
     - When the ring stops, every line rests high, which opens all three nfet windows of a slice that
       is still enabled.
     - moderate
     - Every slice is disabled before the ring stops.
     - Not covered yet: the pulse benches do not print the swing and baseline after ``done``
       (pending with the slice rebuild).
   * - DR41
     - The load's mean fell 27 to 42 mV in the pulse; its lobe, 2 dB under the carrier at ss,
       was left out of the band.
     - serious
     - Whole band against the prior level; wider pfet drivers.
     - low_frequency_dbc; band rows.
   * - DR42
     - No bench ran fast transistors at 85 C, where the load's mean rose 39 mV and the 4.5 GHz band
       reached 0 Hz.
     - serious
     - ff_85C_1v98 is a corner of every row.
     - Band rows at ff_85C_1v98 (pending).
   * - DR43
     - Each re-arm turns the output pair on for four clocks, which the idle and energy figures left
       out.
     - moderate
     - The README and energy row state it.
     - output_pair prints pair_ma; no bench measures energy in READY.

One finding of the third reading was wrong for the design as built: a DC path through the rest-state
holds (vdd, the ``pb`` hold, cell B, ``vr``, cell A, the ``pa`` hold). The ring rests with all three
phases held low and the head switch off, so ``vr`` has no source. The sleep bench measured 0.066 uA
at tt in the 2026-12-19 run.
