===============
Design review
===============

1 Findings and their runs
=========================

The plan was reviewed before design work by working concrete cases through
it. Ten findings (R1 to R10) were folded into the plan, and a second reading
added the case C1. R11 to R26 came from the plan's second review and R27 to R34 from its third,
and their rows give where each stands with the new blocks in the converter. The table below gives each failing case, its severity, the
fix, the run that covers it and the present result, on the converter with
lines A and B extracted and from the clean-clone CI of commit 67e7787 (the
convert deck at fast from that of commit 031c158, design failure 29) unless
the row names another run. A run
named as ``BENCH CORNER`` is ``signoff sim signoff/trops.toml BENCH --corner
CORNER``, and every bench also runs in CI at the corners of its row.

.. list-table::
   :header-rows: 1
   :widths: 4 24 6 22 14 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Run
     - Result
   * - R1
     - Set, reset and lap count judged by circuits of different minimum
       width, so a pulse dying at cell 16 reads 16n + 31.
     - high
     - Lap counter on q[8] falling. Transistor flip-flop whose clock and
       reset pass identical one-shots.
     - boundary tt, lsb tt
     - The narrowest fired tap pulse is 60 ps at tt, the runt of the dying
       cell. That is far under 1.3 times the 0.15 ns clock width of
       dfrtp_1, so the Liberty rule fails and trops_flop is used. No bad
       step in the boundary row (section 2).
   * - R2
     - A single lap bit aliases at fast and ends a 9.5 ns conversion early.
     - high
     - Two Gray-coded lap bits, synchronised, dead after 4 unchanged cycles.
     - convert at every corner, logic_bench
     - No conversion of convert ends before its last tap pulse at any
       corner. The logic bench is not built yet.
   * - R3
     - End-point INL of five single codes measures quantisation.
     - medium
     - Four offsets a quarter LSB apart, mean codes.
     - transfer tt
     - INL 0.125 LSB of the mean codes, limit 1 LSB.
   * - R4
     - Johnson table written q1 first on a q[8:1] port.
     - high
     - Table and decoder in port order.
     - transfer tt
     - Mean codes rise by 50.25, 50.5, 50.25 and 50.25 codes per 2.25 ns.
   * - R5
     - 0.5 ns dies in cell 1 at slow.
     - high
     - Fixed stretch of about 0.4 ns in the gate.
     - convert slow, lsb
     - 0.5 ns gives code 10 at tt, 13 at slow and 11 at fast.
   * - R6
     - Gate stages erode the narrow pulses of the last lap.
     - high
     - 260 balanced inverters, each passing half the cells' minimum width.
     - loop at every corner
     - Largest gate width change +4.31, +3.84 and +1.31 ps at tt, slow and fast, against a
       budget of 2 ps.
   * - R7
     - Gate and cell 1 mismatch in the lap bin exceed the DNL budget.
     - medium
     - Lap bin budgeted as one item: gate systematic 2 ps, gate and cell
       sigma 3 and 3.5 ps.
     - linearity, mismatch tt
     - The linearity bench and the model are not built yet. The mismatch
       deck reads the lap bin's parts in the running loop over ten samples
       at tt: the gate's width change has 2.07 ps sigma against 3 ps
       (met), and the shrinks of cells 2 to 8 spread by 2.13 to 4.26 ps sigma
       within a sample against 3.5 ps (cell_spread, pending).
   * - R8
     - LSB at fast falls below 28 ps.
     - high
     - Budget of 0.80 to 1.35 of typical. Reference and ratios chosen over
       corners and temperature together.
     - lsb at every corner
     - Met. 47.54 ps at tt, 46.07 ps at fast and 43.34 ps at slow, 0.91 to 0.97
       of typical. Over the twelve crossings of tt, slow and fast with 1.7
       and 1.9 V and -20 and 100 C the lsb bench reads 38.48 to 53.30 ps
       (signoff sim with ``--at``, commit c4cbeee, the same circuit).
   * - R9
     - An over-range pulse reads as a valid code, a held one never ends.
     - high
     - Over-range latch in the gate, timeout counted from ready.
     - overrange tt, loop
     - See section 2.
   * - R10
     - The cells' switching charge loads the reference.
     - medium
     - Follower outputs near 300 ohm. LSB taken under a full-scale train.
     - lsb at every corner
     - Open. The shrink of the last pulse of a full-scale train differs
       from that of the first by -0.7 to +6.6% at the five corners, budget 1%.
   * - C1
     - A wide pulse holds flip-flop 8 in reset at its next set edge, so two
       laps are lost at fast.
     - high
     - Reset on the rising edge of the reset tap through a one-shot.
     - flop_reset at every corner, convert fast, fault level_reset
     - No wrong state at any corner. At fast, 9.5 ns converts to 207 and
       0.5 ns to 11, 45.9 ps a code against the 46.07 ps LSB, so no lap is
       lost. The fault level_reset restores a level reset and fails the row.
   * - R11
     - The LSB leaves its window at slow (75.1 ps against 60).
     - high
     - Wide cell and a reference that follows process.
     - lsb at every corner, vrefh_sweep
     - Met. The wide cell with the regulated tracking reference gives
       47.54, 43.34, 46.07, 46.49 and 48.33 ps at tt, slow, fast, skew_fast and skew_slow (lsb),
       inside 28 to 60 ps and the 32 to 52 ps budget.
   * - R12
     - The first-cut cell saturates near 32 ps at fast.
     - high
     - Largest shrink 36 ps or more at fast before the reference is designed.
     - vrefh_sweep fast and skew_fast
     - Met by the wide cell, 38.8 ps at fast and 50.2 ps at skew_fast in its
       own deck. The cell is in the converter.
   * - R13
     - The supply cancellation holds at DC only.
     - high
     - vrefh decoupled to vdda, AC deck of the reference.
     - supply_noise, AC deck
     - Open. The regulated reference decouples both outputs to vdda with about
       20 pF each. No AC deck yet.
   * - R14
     - Droop of vrefh matters more at tt and slow.
     - medium
     - Last shrink of a train within 0.5% of the first.
     - lsb at every corner
     - Open. The regulated reference drifts -0.7 to +6.6% within a train over
       the five corners, against 0.5% (lsb).
   * - R15
     - CI does not fit a two-core machine.
     - high
     - 2 CPU minutes a frame, 200 CPU minutes a run.
     - .ci/run
     - Open. The clean-clone CI of commit 67e7787 took 734.7 CPU minutes and 98.7 minutes of wall time on 8 cores, so a two-core machine would need about 6 hours. make framecost on the new converter gave 2.32, 5.33 and 10.46 CPU minutes for 0.5, 4 and 9.5 ns on a nearly idle machine, a mean of 6.04 against 2 (doc/cpu_budget.rst section 1).
   * - R16
     - The gate's width change is over budget at both extreme corners.
     - medium
     - Short gate of large stages, mismatch run.
     - loop at every corner, gate_mismatch
     - Partly met. The short gate (320 transistors) gives 2.07 ps sigma over
       ten samples (gate_mismatch, met) and a systematic change of up to
       +4.31, +3.84 and +1.31 ps at tt, slow and fast against the 2 ps budget (loop, design
       failure 15).
   * - R17
     - The narrowest tap pulse is a runt.
     - medium
     - boundary and overrange at every corner.
     - boundary, overrange
     - Open. Both rows moved to benches/recorded.toml, where they hold at every corner, and make recorded runs them outside CI (section 2). At 5 ps the lsb deck's narrowest tap pulse reads 251, 156 and 234 ps at tt, fast and tt at 100 C, and 252, 152 and 234 ps at 2.5 ps (make steprecord).
   * - R18
     - The shrink follows the NMOS and PMOS skew.
     - high
     - Skewed corners in the limits, reference that follows the skew.
     - lsb and lsb_supply at five corners
     - Met for the LSB, 46.49 ps at skew_fast and 48.33 ps at skew_slow
       (lsb).
   * - R19
     - The lsb deck reads more than the converter's cells shrink.
     - medium
     - Eight cells of line A driven as in the loop, line B printed.
     - lsb
     - Fixed in the deck. The lsb deck drives cell 1 from a driver cell with a
       train at the corner's own loop period, and prints line B's mean
       (47.4 ps against 46.9 ps for line A at tt with the first
       reference attempt). In the new converter the sixteen cells shrink
       47.31 ps at tt and 33.17 ps at fast in the lap trace, against 47.80
       and 32.86 ps in the lsb deck (doc/step_record.rst section 6, clean-
       clone CI of commit c8f8545).
       The drawn lines' own deck in the analog configuration holds only
       the two extracted lines with measured equivalents round them, and
       reads line A 1.3 ps under the converter's lsb deck at tt and 2.7 ps
       under it at slow (doc/layout.rst section 5, hand runs of commit
       5e7653b); the converter's deck also hangs its driver and load cells
       on the reference, which the converter does not.
   * - R20
     - The gate seemed to lose width in the running converter (withdrawn).
     - none
     - None, the step limit made it.
     - lap trace
     - Withdrawn. make laptrace at 5 and 2.5 ps gives a change within 0.8 ps at tt and at tt and 100 C, and -9 ps at 10 ps (doc/step_record.rst section 3).
   * - R21
     - Skewed corners at mid supply miss the low end.
     - high
     - skew_fast and skew_slow are corners of the limits.
     - every row held at all corners
     - The limits are copied. The first cut gives 21.0 and 95.2 ps there.
   * - R22
     - Rows held at every corner skipped the skewed corners.
     - medium
     - Every row of the own configuration names its corners.
     - signoff run
     - The limits' rows run at five corners. supply_noise is met at all five in the clean-clone CI of commit 8bef9ce.
   * - R23
     - The gate's loss was budgeted against itself.
     - medium
     - Absolute plus or minus 2 ps at every width.
     - loop
     - Open, as R16.
   * - R24
     - The CI budget does not add up.
     - medium
     - Table of CPU minutes per row.
     - .ci/run
     - Open. doc/cpu_budget.rst counts the runs of every CI bench, about 411 CPU minutes in all with every deck at a limit that passes the step record. The clean-clone CI of commit 03b7cdc failed when its transfer bench hit the 90-minute time-out on a machine shared with make recorded.
   * - R25
     - The stretch opens an over-range window.
     - high
     - ovr also set while the stretched pulse is injected.
     - loop, overrange
     - Fixed in the gate. ovr also sets while the loop input is high between
       the start of injection and busy, and a pulse 0.2 ns shorter than
       the loop sets ovr at tt, slow and fast (loop,
       ovr_set_under_loop). The overrange bench also converts its own
       loop period minus 0.2 ns and plus 0.5 ns (15.397 and 16.097 ns at
       tt), and both end with ``ovf`` and no valid code (``signoff sim
       benches/recorded.toml overrange --corner tt``, commit c8f8545, 0
       misses). The other corners are not run.
   * - R26
     - The conversion decks' step limit is too coarse.
     - high
     - Step record of every bench.
     - make target
     - Open. make steprecord (doc/step_record.rst) on the first cut: the block decks run at 5 ps. lsb and lsb_supply pass against 2.5 ps, and lsb_temp read 6.13 and 6.19% at tt, over its row. The transfer and supply-noise frames run at 5 ps, where the lap trace passed except the gate change at fast, and supply_noise failed its own record at 50 ps. The convert deck passed its own record at 50 ps against 25 ps and runs at 25 ps for the Icarus shim. On the new converter the lap trace keeps its code and mean shrink at 5 ps against 2.5 ps at tt, fast and tt at 100 C, and the gate change per pass moves by 0.19 ps at tt (section 6). The block decks are not recorded on the new blocks.
   * - R27
     - The new blocks are not in the converter.
     - high
     - The wide cell, the short gate and the regulated tracking reference go
       into the converter in one commit.
     - .ci/run
     - Fixed in commit 494a895. The first-cut cell, gate and reference are gone
       from the tree. The clean-clone CI of that commit gives the
       figures of the README.
   * - R28
     - A frame costs its simulated time at 5 ps, idle or not.
     - high
     - 200 MHz bench clock with the logic's windows given in time, pulse at 20
       ns, short gate.
     - make framecost, .ci/run
     - A 4 ns frame at tt ends at 157.6 ns against 330 ns, in 32 869 steps and
       4.12 CPU minutes beside other runs (convert_once, wide cell,
       short gate, first reference attempt). With the regulated reference
       make framecost gave 32 726 steps and 5.33 CPU minutes for 4 ns on a
       nearly idle machine, and a mean of 6.04 over 0.5, 4 and 9.5 ns. The
       CPU total of the CI is in doc/cpu_budget.rst.
   * - R29
     - The wide cell's minimum width lies above the lsb deck's narrow pulse.
     - high
     - The deck searches the minimum width.
     - lsb at five corners
     - Fixed. The minimum width is 376, 403, 304, 329 and 382 ps at tt, slow, fast, skew_fast
       and skew_slow (lsb), so 0.9 ns after the 0.4 ns stretch lies well
       above it and the stretch stays. A 0.5 ns pulse converts to code 13
       with ``valid`` high at slow (convert deck).
   * - R30
     - Cycle counts re-derived for a faster clock overflow the logic's
       counters.
     - high
     - Windows in nanoseconds, counter widths from $clog2, elaboration checks
       (doc/logic_timing.rst).
     - logic smoke test, convert
     - Fixed in the logic. The dead window is 35 ns against the 30 ns loop
       budget and the time-out 760 ns. logic_bench is not built yet.
   * - R31
     - The tracking reference drifts under the cells' charge.
     - high
     - Regulated outputs that source and sink, trains at the corner's own loop
       period.
     - lsb at five corners
     - Open. The drift is -0.7 to +6.6% at the five corners and -3.5 to -1.2% at 100 C
       (lsb), over the 0.5% budget.
   * - R32
     - The first attempt sits on the limits.
     - high
     - Second attempt with regulated outputs and a larger PTAT drop; weak
       MN1, lvt MN2 and targets that follow the NMOS corner (design
       failure 28).
     - lsb at five corners and at 100 C, lsb_temp tt
     - Met. The LSB reads 47.54, 43.34, 46.07, 46.49 and 48.33 ps at the five corners, the ratio of the
       largest to the smallest is 1.12, and lsb_temp reads 2.32% at tt (the
       3% stretch met). The drawn lines' own deck reads line A at 46.79, 42.26, 45.27, 45.79 and 47.19 ps
       (doc/layout.rst section 5).
   * - R33
     - A faster clock alone does not bring CI to 200 CPU minutes.
     - high
     - CPU table rebuilt on the new circuit.
     - .ci/run
     - Open. The clean-clone CI of commit 67e7787 took 734.7 CPU minutes
       and 98.7 minutes on 8 cores, 348.2 of them in the transfer and
       supply-noise frames (doc/cpu_budget.rst section 3).
   * - R34
     - The wide cell spends most of the power budget.
     - medium
     - Power measured in the convert deck.
     - convert tt
     - Met. 0.902 mW at tt from ``vdda`` and ``vdd`` of trops_core over the
       full-scale frame at 1 MS/s; trops_logic is not in the deck.

2 Own rows
==========

Rows of the project's own configurations keep cases of the review. The
table below gives their results. reset_edge and the three
mismatch rows run in CI (signoff/trops.toml). boundary_steps and
overrange_flagged hold at every corner in benches/recorded.toml, which
``make recorded`` runs outside CI because their 28 frames at each corner do
not fit the CPU budget (doc/cpu_budget.rst).

=================  ===============================================  ===========  ==========================
Row                Case                                             Corners      Result
=================  ===============================================  ===========  ==========================
reset_edge         C1, set edge while the reset tap is high         all five     0 wrong states
cell_spread        R7, spread of cells 2 to 8 in one sample         tt, 10       2.13 to 4.26 ps sigma,
                                                                    samples      missed (limit 3.5)
mismatch_lsb       R7, LSB of each sample                           tt, 10       41.0 to 56.1 ps
                                                                    samples
gate_mismatch      R7 and R16, sigma of the gate's width change     tt, 10       2.07 ps
                                                                    samples
boundary_steps     R1 and R6, quarter-LSB steps across fine codes   all five     0 bad steps at tt on the
                   7 to 9 (codes 23 to 25) and the wrap to code 32               first cut, not run on the
                                                                                 new converter
overrange_flagged  R9 and R25, 13 ns, 35 ns and held pulses, and    all five     0 misses at tt, other
                   the loop period minus 0.2 ns and plus 0.5 ns                  corners not run
=================  ===============================================  ===========  ==========================

The mismatch figures come from the clean-clone CI of commit 67e7787 (seeds 1
to 10 at tt, lines A and B extracted). The boundary figures come from ``make recorded
CORNERS=tt`` on the first cut with a 5 ps limit, which took 192.3 CPU
minutes beside a CI run. The quarter-LSB steps read codes 23 to 25 over
0.969 to 1.088 ns and 31 to 34 over 1.350 to 1.469 ns, one code at a time.

The overrange figures come from ``signoff sim benches/recorded.toml
overrange --corner tt`` on the new converter (commit c8f8545, 29.5 CPU
minutes beside a CI run). The full-scale conversion reads code 202 and a
loop period of 15.597 ns, so the window pulses are 15.397 and 16.097 ns wide.
Both end with ``ovf``, as do the 35 ns and held pulses. The 13 ns pulse does
not meet its own leading edge and converts to a valid code of 276, above
full scale. The row accepts that result, because the failure of R9 was an
over-range pulse read as a valid code at or below full scale.

3 Review of the new converter
=============================

The converter with the wide cell, the short gate, the tracking reference
and the 200 MHz logic was reviewed by working cases through the
specification, the plan and the new schematics, logic and decks, with short
simulations of its own. The reviewer's tree held the first reference
attempt (commit 9854a0d), so the reference figures of R35 and R36 are those
of the first attempt. The second attempt, which is in the converter, was
made to answer the same fault, and its figures are given beside them. The
table below gives each finding.

.. list-table::
   :header-rows: 1
   :widths: 4 26 6 24 14 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Run
     - Result
   * - R35
     - The reference moves under the cells' charge within one train. With
       the first attempt ``vrefl`` rose by 372 mV and ``vrefh`` fell by
       257 mV against ``vdda`` at skew_fast, and at fast pulses 3 to 10 of
       the train shrank 23.2 to 28 ps a cell, under the 28 ps limit, while
       the first and last read 35.6 and 30.4 ps. A transfer built from those
       shrinks bows by 6 to 17 LSB of INL. ``vrefl`` was still 7.7 mV high
       1.1 us after the train.
     - high
     - Outputs that source and sink with about 60 ohm or less, and a drift
       row judged on the worst pulse of the train, not the first against the
       last. The convert deck compares the codes of its two full-scale
       frames.
     - lsb at five corners, hand decks saving every pulse
     - Open. The second attempt regulates both outputs and reads +3.7 to
       +10.5% first against last, but its pulse-to-pulse course through the
       train was not run. No drift row exists yet.
   * - R36
     - The LSB misses the 32 to 52 ps budget at fast and slow (29.9 and
       53.1 ps with the first attempt).
     - medium
     - Centre again once R35 is fixed.
     - lsb
     - Met. 46.07 ps at fast, 43.34 ps at slow and 48.33 ps at skew_slow.
   * - R37
     - ``ovr`` is set while ``loop`` is high between ``started`` and
       ``busy``, but recirculation opens only when ``enable`` rises two gate
       delays after ``busy``. An edge returning in that gap is held and
       converts with ``valid`` high, a few LSB low, above full scale.
     - low
     - Take ``enable`` into the set term instead of ``busy``.
     - reading of trops_gate, overrange at tt
     - Fixed in commit c8f8545. The set term is ``loop`` and ``started``
       and not ``enable``. The overrange bench at tt reads 0 misses after
       the change.
   * - R38
     - The decks print the gate's width change, ``ovr_set_under_loop``,
       ``busy_ok``, ``second_blocked`` and the load drift, but no row judges
       them, so a regression of R25 or of the gate passes CI. The overrange
       bench does not convert the loop delay minus 0.2 and plus 0.5 ns.
     - medium
     - Own rows for these figures, and the two widths in the overrange
       bench.
     - loop fast (``ovr_set_under_loop = 1``, change 1.23 ps, loop
       11.93 ns)
     - Open for the rows. The overrange bench now converts the two widths
       (R25). The gate's change misses its 2 ps budget at tt and slow, so a
       row for it would stand in signoff/pending.
   * - R39
     - The loop is 11.93 ns at fast in the reviewer's run, under the plan's
       12 ns (the gate's own runs read 12.03 and 12.04 ns). The
       specification's 11 ns is met.
     - low
     - Two more chain stages, or the budget amended with its reason.
     - loop fast
     - Open.
   * - R40
     - The no-pulse window waits for ``busy``, which rises at the end of the
       pulse, so a 9.5 ns pulse arriving 80 ns or more after ``ready`` is
       rejected with ``valid`` low while it still circulates, and a 0.5 ns
       pulse at 97 ns likewise (Icarus bench around trops_logic).
     - low
     - Use the gate's ``started`` latch as the pulse-seen input, or define
       the window as an arrival deadline in doc/logic_timing.rst.
     - hand Icarus bench
     - Open. The decks present the pulse 2.5 ns after ``arm`` rises.

The reviewer also ran, with no fault found, 200 conversions of a
behavioural core around trops_logic (loops of 11 to 30 ns, widths of 0.5 to
9.5 ns, ten clock phases, codes up to 353), the reset release of the smoke
deck, the reference's operating point at twelve corners and crossings (the
start-up branch is off at every point, with 14 pA or less in MS1), and the
minimum width at slow, skew_fast and fast. The ref_startup transient,
supply_noise, the whole-converter frames, mismatch and the step record of
the hand decks were not part of the review.

4 Review of the hot-corner repair
=================================

The cell and reference were changed to hold the LSB at fast process and
100 C (design failure 28), and the vrefl target now follows the NMOS corner
where the plan had it follow the PMOS corner. A reviewer who had no part in
the change was given the specification, the plan and the new schematics,
and ran its own decks on them. The table below gives the fault that led to
the change and the reviewer's findings.

.. list-table::
   :header-rows: 1
   :widths: 4 26 6 24 14 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Run
     - Result
   * - R41
     - LSB 70.8 ps at ff, 1.7 V, 100 C, and 68.6 ps at 1.9 V.
     - high
     - Weak MN1, lvt MN2, lower ``vrefh``, NMOS-tracking ``vrefl``.
     - lsb_hot_low, lsb_hot_high
     - Met, 38.5 to 48.0 ps.
   * - R42
     - With ``vrefh`` at 0.3 to 0.45 V at 1.7 V, the tail of the lvt NMOS
       input pair of the ``vrefh`` regulator sat within 3 mV of ``vss``.
       The reference started 2.10 us after the ramp at slow and 2.62 us at
       skew_slow, against 2 us, and ``vrefh`` sat 43 mV above its target at
       fs, 1.7 V, 100 C.
     - high
     - Regulator with a PMOS input pair, an NMOS mirror and a tail from
       ``pg``.
     - ref_startup at five corners, reviewer's and hand decks of the
       reference at 19 corners and crossings
     - Fixed. Start-up 0.03 to 0.20 us after the ramp, ``vrefh`` within
       5 mV of its target, no ringing after a 20 uA load step (design
       failure 28).
   * - R43
     - Mismatch of the PTAT core now spreads ``vrefh`` more, because the
       longer RA carries its current error: 26.2 mV sigma against 21.7 mV
       over 30 seeds at tt, and the mean LSB of a chain over ten seeds from
       38.7 to 54.4 ps against 39.3 to 48.4 ps.
     - medium
     - More area in MT1 and MT2 and more drop across RP, and a mismatch run
       at fast.
     - reviewer's mismatch decks on the schematic with RA at L 110
     - Open. RA is L 100 in the converter, and mismatch_lsb runs at tt in
       CI.
   * - R44
     - The last pulse of a train shrinks 1 to 3% less than the first at
       100 C, against the plan's 0.5% budget.
     - low
     - Recheck after R42.
     - lsb at 100 C
     - Open. The drift is -3.5 to -1.2% at 100 C and -0.7 to +6.6% at the five corners
       (lsb bench); the budget was missed before the change as well.

The reviewer found no fault in the cells' own mismatch (1.10 to 3.30 ps
sigma a cell over ten seeds at tt, against 0.86 to 5.21 ps before), the
leakage of the lvt MN2 at ff, 1.9 V, 100 C (3 nA from ``vrefh`` for twenty
cells), the current of MO2 at every corner (2.2 to 4.0 uA) or the start-up
at twelve corners and crossings, where the reference never latched.
