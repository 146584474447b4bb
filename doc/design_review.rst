Design review
=============

The plan was reviewed before design work by hand calculation against the kit's model files and the
sky130_fd_sc_hd Liberty tables. Nothing was simulated in the review itself. A second reading of the
plan and the specification added DR11 to DR14. The first landed circuit was then reviewed by reading
its netlists and by a whole-transmitter run with inner nodes saved (DR15 to DR18), and the changed plan
was read once more (DR19 to DR27). Every finding below names the bench or row that covers it and says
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
     - Row startup at every corner, met. The startup bench prints supply_step_mv: 7.7 mV at
       ss_m20C_1v62 and 8.7 mV at ss_85C_1v62 in run ``ludpulse``, so the 8 mV budget is missed at
       85 C.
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
     - The pulse benches print duty_pct: 55 to 61% at tt in run ``ludpulse``, over the 58% edge of
       the budget at 4.5 GHz. No row limits it; the model will take the duty from it.
   * - DR7
     - The envelope path is longer than the LO path by an amount that scales 2.6 times over the
       corners, so envelope steps make runt half-cycles somewhere.
     - moderate
     - Each slice latches its PMOS enable while its PMOS driver is idle and its NMOS enable while its
       NMOS driver is idle.
     - The pulse benches print min_half_ps: 83 to 103 ps at tt in run ``ludpulse`` against
       half-cycles of 111 to 143 ps, so some shortening at the envelope steps remains. No row limits
       it.
   * - DR8
     - A decode of q = 15 glitches at 7 to 8, 11 to 12 and 13 to 14 and clears ``run`` mid-pulse.
     - moderate
     - ``done`` comes from a falling-edge flop that samples the end of ENV3 or q = 15.
     - The startup bench (Start = 1, Stop = 12) prints pulse_counts at every corner: 14.5 to 15.3
       counts in run ``ludpulse``, so no pulse was cut at 7 to 8.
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
     - Row wake at every corner. The 3.5 GHz wake sweep is not built yet.
   * - DR12
     - At rest only ``pa`` was driven. ``pb`` and ``pc`` decayed with ``vr``, so the first countable
       edge depended on the rest time.
     - moderate
     - Each phase has its own pull-down while ``run`` is low. On ``run`` the ``pb`` and ``pc``
       pull-downs release with the head switch and the ``pa`` precharge releases after a short
       delay, so ``pb`` is high and ``pc`` low when ``pa`` rises first.
     - The startup bench prints first_edge_ps and rest_shift_ps (a start after 25 ns of rest against
       one from the operating point): 0.9 to 3.0 ps at the four corners in run ``ludpulse``. The
       project row ring_rest_start holds it within 5 ps at every corner.
   * - DR13
     - The node budget had no wire. Some 250 um of bank wiring per phase closes the tuning range
       after extraction.
     - moderate
     - A 10 fF estimated wire load on each phase node in the schematic. The bank is to be redrawn
       with larger unit groups once the layout gives the real wiring.
     - Rows centre_3g5 and centre_4g5 at the ff and ss corners with the estimate. The extracted
       check waits for the layout, which is on the pending list.
   * - DR14
     - In READY with no pulse, ``out`` floats on the coupling capacitor and leaks towards a rail, so
       the next pulse carries a baseline step. ``prebias`` ran only on leaving SLEEP.
     - moderate
     - The sequencer repeats ``prebias`` after a maximum idle time in READY set from the 85 C leakage
       of ``out``. DR19 changed the re-arm so that it leaves ``tx_en`` and ``ready`` alone.
     - Not covered: the sequencer is not built. The rule is kept on the pending list.
