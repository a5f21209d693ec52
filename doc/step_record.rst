=============
Step record
=============

The converter's figures are differences of edge times far smaller than a
time step, so every bench is run at its own step limit and at half of it,
at tt, at fast and at tt and 100 C. A figure passes when it moves by less
than a tenth of its margin to the nearer limit of its row. Figures that no
row judges take the budgets of the design (lsb load drift within 0.5%, the
gate's width change within 2 ps either way at every width, largest shrink at
least 36 ps, and a per-cell shrink inside the running converter of 28 to
60 ps). A figure that already misses its row or budget has no margin, and is
marked "row missed" with its move.

The tables below are the output of ``make steprecord`` (benches/steprecord.py,
which runs ``signoff sim`` at each point), pasted unchanged. ``make steprecord
BENCHES="lsb loop"`` records some benches, and ``python3 benches/steprecord.py
--limit 5p`` starts from another limit than the deck's own. All runs were made
with the decks of commit 3c43021, on the first-cut cell, gate and reference.

1 Block benches at their former limits
======================================

Before this record the block decks gave no step limit, so ngspice took the
10 ps print step as the limit. The start-up deck had 20 ns and the ``vrefh``
sweep 5 ps of their own. The first table starts the lsb, lsb_temp, lsb_supply, loop
and flop_reset decks at 10 ps (``--limit 10p``), and the second gives the
start-up deck and the sweep at their own limits.

.. code-block:: text

   ==========  =========  ==========================  =============  ============  =========  ===============  ==========
   Bench       Point      Figure                      Step limit     Half          Moved      Tenth of margin  Result
   ==========  =========  ==========================  =============  ============  =========  ===============  ==========
   lsb         tt         lsb_ps                      10p: 47.55     5p: 47.83     +0.277     1.24             pass
   lsb         tt         load_drift_pct              10p: -0.1281   5p: -0.1217   +0.0064    0.0372           pass
   lsb         fast       lsb_ps                      10p: 28.97     5p: 29.29     +0.323     0.0966           FAIL
   lsb         fast       load_drift_pct              10p: -0.01677  5p: -0.07847  -0.0617    0.0483           FAIL
   lsb         tt, 100 C  lsb_ps                      10p: 44.77     5p: 44.9      +0.13      1.52             pass
   lsb         tt, 100 C  load_drift_pct              10p: -0.0421   5p: -0.06836  -0.0263    0.0458           pass
   lsb_temp    tt         lsb_temp_dev_pct            10p: 5.851     5p: 6.126     +0.275     0.0149           FAIL
   lsb_temp    fast       lsb_temp_dev_pct            10p: 6.412     5p: 5.869     -0.543     -0.0412          row missed
   lsb_supply  tt         lsb_supply_sens_pct_per_mv  10p: 0.08584   5p: 0.08305   -0.00279   0.0114           pass
   lsb_supply  fast       lsb_supply_sens_pct_per_mv  10p: 0.09612   5p: 0.09518   -0.000931  0.0104           pass
   lsb_supply  tt, 100 C  lsb_supply_sens_pct_per_mv  10p: 0.06166   5p: 0.06117   -0.00049   0.0138           pass
   loop        tt         loop_delay_ns               10p: 16.01     5p: 15.96     -0.0465    0.501            pass
   loop        tt         gate_width_change_ps        10p: 0.774     5p: 0.515     -0.259     0.123            FAIL
   loop        fast       loop_delay_ns               10p: 12.11     5p: 12.04     -0.0653    0.111            pass
   loop        fast       gate_width_change_ps        10p: 2.633     5p: 2.541     -0.092     -0.0633          row missed
   loop        tt, 100 C  loop_delay_ns               10p: 16.73     5p: 16.68     -0.0483    0.573            pass
   loop        tt, 100 C  gate_width_change_ps        10p: 0.585     5p: -0.2864   -0.871     0.142            FAIL
   flop_reset  tt         wrong_states                10p: 0         5p: 0         +0         0                pass
   flop_reset  fast       wrong_states                10p: 0         5p: 0         +0         0                pass
   flop_reset  tt, 100 C  wrong_states                10p: 0         5p: 0         +0         0                pass
   ==========  =========  ==========================  =============  ============  =========  ===============  ==========

   step_record_failures = 5

.. code-block:: text

   ===========  =========  =================  ===========  ===========  ======  ===============  ==========
   Bench        Point      Figure             Step limit   Half         Moved   Tenth of margin  Result
   ===========  =========  =================  ===========  ===========  ======  ===============  ==========
   ref_startup  tt         startup_us         20n: 0.8249  10n: 0.8249  +4e-05  0.118            pass
   ref_startup  fast       startup_us         20n: 0.4959  10n: 0.4959  +1e-05  0.15             pass
   ref_startup  tt, 100 C  startup_us         20n: 0.9824  10n: 0.9824  +0      0.102            pass
   vrefh_sweep  tt         shrink_ps_at_1200  5p: 57.81    2.5p: 57.94  +0.124  2.18             pass
   vrefh_sweep  fast       shrink_ps_at_1200  5p: 32.47    2.5p: 32.6   +0.135  -0.353           row missed
   vrefh_sweep  tt, 100 C  shrink_ps_at_1200  5p: 73.64    2.5p: 73.76  +0.119  3.76             pass
   ===========  =========  =================  ===========  ===========  ======  ===============  ==========

   step_record_failures = 0

The lsb deck at fast (its LSB and its load drift), the LSB deviation over
temperature and the loop deck's gate change at tt and at tt and 100 C fail
at 10 ps. The lsb_temp deck sets its own temperatures, so it has no hot
point (its first runs at 100 C gave the tt figures exactly). At 5 ps the LSB
deviation over -20 to 100 C reads 6.13%, over the 6% row, which the 10 ps
step had shown as met with 5.85%. The gate change at fast is over its 2 ps
budget at both limits, as finding R16 says, and the largest shrink of the
first-cut cell at fast is under its 36 ps budget at both.

2 Block benches at 5 ps
=======================

The lsb, lsb_temp, lsb_supply and loop decks now run at 5 ps. The record of
the lsb deck at 5 ps against 2.5 ps follows.

.. code-block:: text

   =====  =========  ==============  ============  ==============  ========  ===============  ======
   Bench  Point      Figure          Step limit    Half            Moved     Tenth of margin  Result
   =====  =========  ==============  ============  ==============  ========  ===============  ======
   lsb    tt         lsb_ps          5p: 47.83     2.5p: 47.89     +0.0586   1.22             pass
   lsb    tt         load_drift_pct  5p: -0.1217   2.5p: -0.1186   +0.00312  0.0378           pass
   lsb    fast       lsb_ps          5p: 29.29     2.5p: 29.36     +0.0663   0.129            pass
   lsb    fast       load_drift_pct  5p: -0.07847  2.5p: -0.08898  -0.0105   0.0422           pass
   lsb    tt, 100 C  lsb_ps          5p: 44.9      2.5p: 44.92     +0.0226   1.51             pass
   lsb    tt, 100 C  load_drift_pct  5p: -0.06836  2.5p: -0.06959  -0.00124  0.0432           pass
   =====  =========  ==============  ============  ==============  ========  ===============  ======

   step_record_failures = 0

The lsb deck passes at all three points. The loop deck's record follows.

.. code-block:: text

   =====  =========  ====================  ==========  ===========  =======  ===============  ====================
   Bench  Point      Figure                Step limit  Half         Moved    Tenth of margin  Result
   =====  =========  ====================  ==========  ===========  =======  ===============  ====================
   loop   tt         loop_delay_ns         5p: 15.96   2.5p: 15.95  -0.012   0.496            pass
   loop   tt         gate_width_change_ps  5p: 0.515   2.5p: 0.452  -0.063   0.148            pass
   loop   fast       loop_delay_ns         5p: 12.04   2.5p: 12.03  -0.0161  0.104            pass
   loop   fast       gate_width_change_ps  5p: 2.541   2.5p: 2.482  -0.059   -0.0541          row missed
   loop   tt, 100 C  loop_delay_ns                                                            FAIL: figure missing
   loop   tt, 100 C  gate_width_change_ps                                                     FAIL: figure missing
   =====  =========  ====================  ==========  ===========  =======  ===============  ====================

   step_record_failures = 2

The loop deck passes at tt and at fast, where its gate change misses the
budget at both limits. Its 2.5 ps run at tt and 100 C did not end within the
30-minute time-out of a deck, because it ran beside a whole CI run on the
same 8 cores. The loop deck was recorded again later, together with the
mismatch deck (``benches/steprecord.py loop mismatch``), after the deck's
search near the minimum width had been changed to retry a pulse that does
not pass the gate a second time (doc/crossings.rst). Its first tries succeed
at these three points, so its figures at tt and fast are the ones above.

.. code-block:: text

   ========  =========  ====================  ===========  =============  ========  ===============  ==========
   Bench     Point      Figure                Step limit   Half           Moved     Tenth of margin  Result
   ========  =========  ====================  ===========  =============  ========  ===============  ==========
   loop      tt         loop_delay_ns         5p: 15.96    2.5p: 15.95    -0.012    0.496            pass
   loop      tt         gate_width_change_ps  5p: 0.515    2.5p: 0.452    -0.063    0.148            pass
   loop      fast       loop_delay_ns         5p: 12.04    2.5p: 12.03    -0.0161   0.104            pass
   loop      fast       gate_width_change_ps  5p: 2.541    2.5p: 2.482    -0.059    -0.0541          row missed
   loop      tt, 100 C  loop_delay_ns         5p: 16.68    2.5p: 16.67    -0.0122   0.568            pass
   loop      tt, 100 C  gate_width_change_ps  5p: -0.2864  2.5p: -0.3157  -0.0293   0.171            pass
   mismatch  tt         cell_shrink_sigma_ps  5p: 0.2555   2.5p: 0.2581   +0.00255  0.324            pass
   mismatch  tt         lsb_ps                5p: 47.47    2.5p: 47.53    +0.0581   1.25             pass
   mismatch  tt         gate_change_ps        5p: 0.515    2.5p: 0.464    -0.051    0.148            pass
   mismatch  fast       cell_shrink_sigma_ps  5p: 0.2096   2.5p: 0.1967   -0.0129   0.329            pass
   mismatch  fast       lsb_ps                5p: 29.53    2.5p: 29.61    +0.0829   0.153            pass
   mismatch  fast       gate_change_ps        5p: 2.518    2.5p: 2.384    -0.134    -0.0518          row missed
   mismatch  tt, 100 C  cell_shrink_sigma_ps  5p: 0.1771   2.5p: 0.1696   -0.00751  0.332            pass
   mismatch  tt, 100 C  lsb_ps                5p: 44.29    2.5p: 44.32    +0.0241   1.57             pass
   mismatch  tt, 100 C  gate_change_ps        5p: 0.074    2.5p: 0.059    -0.015    0.193            pass
   ========  =========  ====================  ===========  =============  ========  ===============  ==========

   step_record_failures = 0

Both decks pass at all three points wherever their figure meets its row or
budget. The lsb_temp and lsb_supply
decks were recorded once more afterwards, with 90 and 60 minutes.

.. code-block:: text

   ==========  =========  ==========================  ===========  =============  =========  ===============  ==========
   Bench       Point      Figure                      Step limit   Half           Moved      Tenth of margin  Result
   ==========  =========  ==========================  ===========  =============  =========  ===============  ==========
   lsb_temp    tt         lsb_temp_dev_pct            5p: 6.126    2.5p: 6.194    +0.0677    -0.0126          row missed
   lsb_temp    fast       lsb_temp_dev_pct            5p: 5.869    2.5p: 5.813    -0.0565    0.0131           FAIL
   lsb_supply  tt         lsb_supply_sens_pct_per_mv  5p: 0.08305  2.5p: 0.08274  -0.00031   0.0117           pass
   lsb_supply  fast       lsb_supply_sens_pct_per_mv  5p: 0.09518  2.5p: 0.09502  -0.000165  0.0105           pass
   lsb_supply  tt, 100 C  lsb_supply_sens_pct_per_mv  5p: 0.06117  2.5p: 0.06099  -0.000174  0.0139           pass
   ==========  =========  ==========================  ===========  =============  =========  ===============  ==========

   step_record_failures = 1

lsb_supply passes at all three points. The LSB deviation over temperature
reads 6.13% at 5 ps and 6.19% at 2.5 ps at tt, over the 6% row at both, and
at fast it moves by 0.06%, over a tenth of its 0.13% margin there. The row
is held at tt alone, where it is missed, so it stands in signoff/pending.

3 Whole converter, lap by lap
=============================

``make laptrace`` converts one 9.5 ns pulse and prints the width at
``gate_out`` and at ``loop`` on every pass. From them it prints the mean
shrink per cell of the sixteen cells and the smallest and largest change of
width across the gate between one pass and the next. The code is recorded
without a margin, because the function rows judge the end-point INL and the
range, and not one code. The trace stands for every whole-converter bench,
whose frames are the same deck. The tables below come from
``benches/steprecord.py laptrace`` with ``--limit 10p`` and ``--limit 5p``.

.. code-block:: text

   ========  =========  ==================  ===========  =========  ======  ===============  ==========
   Bench     Point      Figure              Step limit   Half       Moved   Tenth of margin  Result
   ========  =========  ==================  ===========  =========  ======  ===============  ==========
   laptrace  tt         code                10p: 205     5p: 205    +0                       recorded
   laptrace  tt         shrink_mean_ps      10p: 46.54   5p: 46.82  +0.283  1.35             pass
   laptrace  tt         gate_change_min_ps  10p: -8.9    5p: 0.26   +9.16   -0.69            row missed
   laptrace  tt         gate_change_max_ps  10p: -2.39   5p: 0.76   +3.15   -0.039           row missed
   laptrace  fast       code                10p: 328     5p: 334    +6                       recorded
   laptrace  fast       shrink_mean_ps      10p: 28.57   5p: 28.82  +0.258  0.0565           FAIL
   laptrace  fast       gate_change_min_ps  10p: -18.77  5p: 1.8    +20.6   -1.68            row missed
   laptrace  fast       gate_change_max_ps  10p: -1.4    5p: 2.23   +3.63   0.06             FAIL
   laptrace  tt, 100 C  code                10p: 219     5p: 219    +0                       recorded
   laptrace  tt, 100 C  shrink_mean_ps      10p: 43.5    5p: 43.68  +0.183  1.55             pass
   laptrace  tt, 100 C  gate_change_min_ps  10p: -7.56   5p: 0.1    +7.66   -0.556           row missed
   laptrace  tt, 100 C  gate_change_max_ps  10p: -1.89   5p: 0.51   +2.4    0.011            FAIL
   ========  =========  ==================  ===========  =========  ======  ===============  ==========

   step_record_failures = 3

.. code-block:: text

   ========  =========  ==================  ==========  ===========  ======  ===============  ==========
   Bench     Point      Figure              Step limit  Half         Moved   Tenth of margin  Result
   ========  =========  ==================  ==========  ===========  ======  ===============  ==========
   laptrace  tt         code                5p: 205     2.5p: 205    +0                       recorded
   laptrace  tt         shrink_mean_ps      5p: 46.82   2.5p: 46.88  +0.057  1.32             pass
   laptrace  tt         gate_change_min_ps  5p: 0.26    2.5p: 0.35   +0.09   0.174            pass
   laptrace  tt         gate_change_max_ps  5p: 0.76    2.5p: 0.74   -0.02   0.124            pass
   laptrace  fast       code                5p: 334     2.5p: 333    -1                       recorded
   laptrace  fast       shrink_mean_ps      5p: 28.82   2.5p: 28.9   +0.081  0.0823           pass
   laptrace  fast       gate_change_min_ps  5p: 1.8     2.5p: 2.12   +0.32   0.02             FAIL
   laptrace  fast       gate_change_max_ps  5p: 2.23    2.5p: 2.71   +0.48   -0.023           row missed
   laptrace  tt, 100 C  code                5p: 219     2.5p: 219    +0                       recorded
   laptrace  tt, 100 C  shrink_mean_ps      5p: 43.68   2.5p: 43.71  +0.027  1.57             pass
   laptrace  tt, 100 C  gate_change_min_ps  5p: 0.1     2.5p: 0.02   -0.08   0.19             pass
   laptrace  tt, 100 C  gate_change_max_ps  5p: 0.51    2.5p: 0.45   -0.06   0.149            pass
   ========  =========  ==================  ==========  ===========  ======  ===============  ==========

   step_record_failures = 1

At 10 ps the gate seems to remove 2 to 19 ps a pass, which is the step's, as
finding R20 says. At 5 ps tt and tt at 100 C pass, and fast still moves the
gate change by 0.3 to 0.5 ps, where it is over its budget anyway. The
full-scale code at fast moves by one code between 5 and 2.5 ps, and by six
between 10 and 5 ps. At 5 ps the sixteen cells in the running converter
shrink 46.8 ps a cell at tt, 28.8 ps at fast and 43.7 ps at tt and 100 C,
against 47.8, 29.3 and 44.9 ps in the lsb deck at 5 ps, so the deck still
reads about 1 ps high (finding R19). From 27 C to 100 C at tt the cells in
the converter lose 6.7%.

4 Whole-converter benches on their own figures
==============================================

The lap trace above was made with the pulse entering at 120 ns. The decks
now let it enter at 80 ns (doc/cpu_budget.rst section 1), which leaves the
0.5 and 4 ns codes at tt as they were. The convert deck runs three frames of
1 us at 1 MS/s, which at 5 ps would cost about 40 CPU minutes a corner. Its
figures are a count of failed conversions and the power over two full-scale
frames, so it was recorded at 50 ps against 25 ps (``benches/steprecord.py
convert``, decks of this commit). The deck now runs one full-scale frame and the
shortest conversion after it, at 25 ps (doc/cpu_budget.rst section 2).

.. code-block:: text

   =======  =========  ===============  ===========  ===========  =========  ===============  ======
   Bench    Point      Figure           Step limit   Half         Moved      Tenth of margin  Result
   =======  =========  ===============  ===========  ===========  =========  ===============  ======
   convert  tt         range_errors     50p: 0       25p: 0       +0         0                pass
   convert  tt         power_mw         50p: 0.3458  25p: 0.3457  -0.000106  0.0654           pass
   convert  tt         code_full_scale  50p: 202     25p: 202     +0         30.9             pass
   convert  fast       range_errors     50p: 0       25p: 0       +0         0                pass
   convert  fast       power_mw         50p: 0.5853  25p: 0.5853  -1.4e-05   0.0415           pass
   convert  fast       code_full_scale  50p: 326     25p: 326     +0         18.5             pass
   convert  tt, 100 C  range_errors     50p: 0       25p: 0       +0         0                pass
   convert  tt, 100 C  power_mw         50p: 0.3221  25p: 0.3221  -2.2e-05   0.0678           pass
   convert  tt, 100 C  code_full_scale  50p: 210     25p: 209     -1         30.1             pass
   =======  =========  ===============  ===========  ===========  =========  ===============  ======

   step_record_failures = 0

The convert deck passes at all three points and keeps 50 ps. Its full-scale
code is recorded without a margin, and reads 202 at tt against the 205 of
the lap trace at 5 ps, so the codes of this deck are not taken as figures.

The supply-noise bench was recorded in the same way at 50 ps against 25 ps
and stopped once a point had failed. At tt and at fast the quiet code and
the codes of the phases that had ended were equal at both limits (88 at tt,
141 at fast). At tt and 100 C the 2.5 ns phase read 93 at 50 ps and 92 at
25 ps, against a quiet code of 92 at both, so the code shift moved by one,
which fails. supply_noise therefore runs at 5 ps, the limit that the lap
trace passes, as the transfer does. Neither has been recorded on its own
figure at 5 ps against 2.5 ps, which would cost over 1000 CPU minutes, and
the lap trace stands in for their frames.

5 Settings in use
=================

The table below gives the step limit of every deck after this record.

==========================  ==========  =====================================================
Deck                        Step limit  Step record
==========================  ==========  =====================================================
lsb                         5 ps        passes (section 2)
loop                        5 ps        passes where its budget is met (section 2)
mismatch                    5 ps        passes where its budget is met (section 2)
lsb_supply                  5 ps        passes
lsb_temp                    5 ps        row missed at tt, fails at fast
flop_reset                  10 ps       passes
ref_startup                 20 ns       passes
vrefh_sweep                 5 ps        passes where its budget is met
convert                     25 ps       passed at 50 ps on its own figures (section 4), runs at 25 ps for the Icarus shim
transfer, supply_noise      5 ps        the lap trace of the first cut failed only for the gate change at fast, see section 6
boundary, overrange         5 ps        as transfer; run outside CI by make recorded
==========================  ==========  =====================================================

At 5 ps the lsb_temp deck did not end within the 30-minute time-out of a
deck in the clean-clone CI of commit 3c43021, where it shared 8 cores with
the other benches, so lsb_temp now has 90 minutes and lsb_supply and loop 60.

6 The new converter
===================

The records above were made on the first-cut cell, gate and reference. The
converter now holds the wide cell, the short gate and the regulated
reference, and its logic runs from a 200 MHz clock. Its lap trace was
recorded again at 5 ps against 2.5 ps (``make steprecord
BENCHES=laptrace``, commit adcad54, beside a CI run). The output follows.

.. code-block:: text

   ========  =========  ==================  ==========  ===========  ======  ===============  ==========
   Bench     Point      Figure              Step limit  Half         Moved   Tenth of margin  Result
   ========  =========  ==================  ==========  ===========  ======  ===============  ==========
   laptrace  tt         code                5p: 202     2.5p: 202    +0                       recorded
   laptrace  tt         shrink_mean_ps      5p: 47.31   2.5p: 47.34  +0.031  1.27             pass
   laptrace  tt         gate_change_min_ps  5p: -0.96   2.5p: -0.77  +0.19   0.104            FAIL
   laptrace  tt         gate_change_max_ps  5p: 3.08    2.5p: 3.24   +0.16   -0.108           row missed
   laptrace  fast       code                5p: 288     2.5p: 287    -1                       recorded
   laptrace  fast       shrink_mean_ps      5p: 33.17   2.5p: 33.22  +0.051  0.517            pass
   laptrace  fast       gate_change_min_ps  5p: -1.29   2.5p: -1.34  -0.05   0.071            pass
   laptrace  fast       gate_change_max_ps  5p: 2.32    2.5p: 2.15   -0.17   -0.032           row missed
   laptrace  tt, 100 C  code                5p: 198     2.5p: 198    +0                       recorded
   laptrace  tt, 100 C  shrink_mean_ps      5p: 47.81   2.5p: 47.83  +0.016  1.22             pass
   laptrace  tt, 100 C  gate_change_min_ps  5p: -0.83   2.5p: -0.74  +0.09   0.117            pass
   laptrace  tt, 100 C  gate_change_max_ps  5p: 4.56    2.5p: 4.65   +0.09   -0.256           row missed
   ========  =========  ==================  ==========  ===========  ======  ===============  ==========

   step_record_failures = 1

The full-scale code stays put at tt and at tt and 100 C and moves by one at
fast, and the mean shrink of the sixteen cells in the loop passes at all
three points. The gate's width change from one pass to the next moves by up
to 0.19 ps, which is over a tenth of its margin to the 2 ps budget at tt,
and its largest value misses the budget at all three points (+3.08, +2.32
and +4.56 ps). The block decks and the convert deck have not been recorded
on the new blocks.
