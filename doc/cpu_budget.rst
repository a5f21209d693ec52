============
CPU budget
============

One ``.ci/run`` must stay under 200 CPU minutes, so that a two-core machine
ends it within 120 minutes. It prints its own CPU time, the user and system
time of every child, beside its wall time. The first cut does not fit. The
clean-clone run of commit 8bef9ce took 606 CPU minutes and 89 minutes of wall
time on 8 cores, and the run of commit 3c43021 439 CPU minutes and 82
minutes, with the whole-converter decks still at the 50 ps limit that fails
the step record. Most of it goes to whole-converter frames.

1 Cost of one frame
===================

A frame is one conversion deck. With a 5 ps limit ngspice takes one time
step every 5 ps for the whole run, so the cost of a frame is the simulated
time divided by the limit, times about 5 ms a step for the first cut's 1180
transistors (4.8 to 6.5 ms, depending on how loaded the machine is). The
idle time before the pulse and after its last lap costs as much as the
conversion itself.

The decks were therefore shortened. The reset is released at 12 ns and
``start`` raised at 14 ns, so ``arm`` rises at 70 ns and the pulse enters at
80 ns instead of 120 ns (design failure 14 gives why the reset cannot go
earlier). The logic still needs about 150 ns after the last lap before
``done``, because it declares the pulse dead after four unchanged clock
cycles and then waits two more. The convert deck ends when the third
frame's ``done`` has fallen, instead of running to 3 us. The table below
gives hand runs of the conversion deck at tt and 5 ps before and after the
change, each beside five to fifteen other simulations on 8 cores.

=========  ===========  ============  ==========  ==========  ===============
Width      Pulse at     ``done`` at   Time steps  Code        CPU minutes
=========  ===========  ============  ==========  ==========  ===============
0.5 ns     120 ns       290 ns        59065       13          4.7
0.5 ns     80 ns        250 ns        51059       13          5.6
4 ns       120 ns       370 ns        75071       88          6.8
4 ns       80 ns        330 ns        67051       88          7.1
=========  ===========  ============  ==========  ==========  ===============

The change removes 8000 steps, 11 to 14% of a frame, and leaves the codes as
they were. The CPU minutes of the later runs are higher only because the
machine was more loaded. ``make framecost`` at 5 ps after the change gave
6.23, 6.63 and 10.20 CPU minutes for 0.5, 4 and 9.5 ns (codes 13, 88 and
205), a mean of 7.69 CPU minutes against the budget's 2, beside eight to
sixteen other simulations. Every run peaks at 1.2 GB, most of it the kit's
models. The gate's 260 inverters hold half of the transistors, and the short
gate of the wide cell (doc/corners.rst section 4) would remove about 300 of
them.

The bench clock then moved from 50 to 200 MHz, with the logic's windows
given in time (doc/logic_timing.rst). The reset is released at 3.5 ns, the
pulse enters at 20 ns, and ``done`` rises 55 to 60 ns after the last change
of the lap pair instead of about 150 ns. The table below gives single
conversions at tt and 5 ps of the wide cell behind the 260-stage gate and
the first-cut reference (commit bdf9b43), at 50 MHz with the pulse at 80 ns
and at 200 MHz with the pulse at 20 ns (``make conversion``, and the same
deck at 50 MHz on a copy of that commit's fixture and logic). They ran beside
three to six other simulations on 8 cores, so the CPU minutes compare only
roughly.

=========  =========  ============  ==========  ====  ===========
Width      Clock      ``done`` at   Time steps  Code  CPU minutes
=========  =========  ============  ==========  ====  ===========
0.5 ns     50 MHz     250.0 ns      50668       15    5.98
0.5 ns     200 MHz    77.5 ns       16173       15    2.48
4 ns       50 MHz     390.0 ns      78782       120   12.03
4 ns       200 MHz    227.5 ns      46279       120   7.68
9.5 ns     50 MHz     610.0 ns      122971      285   14.90
9.5 ns     200 MHz    437.5 ns      88462       285   17.81
=========  =========  ============  ==========  ====  ===========

Every code, ``valid`` and ``ovf`` stays as it was. The faster clock removes
32 500 to 34 500 time steps from every frame, 68% of a 0.5 ns frame, 41% of a
4 ns frame and 28% of a 9.5 ns frame. The CPU time of a step rose with the
load of the machine (7.1 to 12.1 ms), so the steps are the figure to
compare.
``make framecost`` at 200 MHz gave the same codes and time steps, and
3.50, 9.47 and 19.04 CPU minutes for 0.5, 4 and 9.5 ns (a mean of 10.67),
beside 6 to 12 other simulations (one-minute load 6.0 to 12.1 on 8 cores),
so those minutes say more about the load than about the frames.

``make framecost`` on the converter of commit 5cafff8 (wide cell, short
gate, regulated reference), which runs through ``signoff sim`` at tt, gave
the figures in the table below. Nothing else ran on the machine, except two
short test runs for about 3 minutes of the 4 and 9.5 ns frames.

=========  ============  ==========  ====  ===========
Width      Run ends at   Time steps  Code  CPU minutes
=========  ============  ==========  ====  ===========
0.5 ns     77.6 ns       16221       12    2.32
4 ns       157.6 ns      32726       86    5.33
9.5 ns     267.6 ns      55516       202   10.46
=========  ============  ==========  ====  ===========

The mean is 6.04 CPU minutes a frame against the 2 of the TROPS
architecture. A time step costs 8.6 to 11.3 ms, against 7.2 ms for the
first cut and 8.3 ms for the wide cell behind the first-cut gate in the
idle runs of TROPS architecture section 4.3, so the short gate has not made
a step cheaper. The frames now end soon after the pulse dies, so their cost
follows the width.

2 Step limit of each bench
==========================

The step record (doc/step_record.rst) sets each bench's limit. The
conversion frames of transfer and supply_noise run at 5 ps, which the lap
trace passes at tt and at tt and 100 C. supply_noise at 50 ps failed its own
record, because one aggressor phase read one code more at 50 ps than at
25 ps at tt and 100 C. The convert deck recorded its own figures (range
errors and power) at 50 ps against 25 ps at tt, fast and tt at 100 C, and
runs at 25 ps because the Icarus shim needs it at the 200 MHz clock (design
failure 18).

The convert deck ran three frames of 1 us (9.5, 9.5 and 0.5 ns) and took
the power over the first two. It now runs one full-scale frame of 1 us and
the shortest conversion 1 us after it, and takes the power over the
full-scale frame. The second full-scale frame only repeated the first, and
the shortest conversion still follows a full-scale one at 1 MS/s. The run
ends at about 1.08 us instead of 2.08 us, which removes about half of its
time steps.

3 Rows of CI
============

The boundary and overrange benches do not run in CI. Their own rows are in
benches/recorded.toml, which ``make recorded`` runs at every corner outside
CI, because their 28 frames at each corner alone would take more than the
whole budget. The clean-clone ``.ci/run`` of commit c8f8545 printed 546.2
CPU minutes and 85 minutes 42 seconds of wall time on 8 cores, which it
shared with one overrange run (29.5 CPU minutes of its own) for its first
20 minutes. The table below splits that total over the benches.

=================================  ==============  ===================================  =====  ===========
Bench (rows)                       Corners         Runs                                 Step   CPU minutes
=================================  ==============  ===================================  =====  ===========
transfer (function_tt)             tt              20 frames                            5 ps   131.0
supply_noise                       all five        25 frames of 4 ns                    5 ps   180.8
convert (function_corners, power)  tt, slow, fast  3 decks of a 1 us full-scale frame   25 ps  50
                                                   and a shortest conversion
lsb_supply                         all five        5 runs of three supplies             5 ps   75
loop                               tt, slow, fast  3 runs                               5 ps   36
lsb                                all five        5 runs                               5 ps   32
lsb_temp                           tt              1 run over temperature               5 ps   22
mismatch (three own rows)          tt              10 samples of one lap                5 ps   19
ref_startup, flop_reset, fault     all five        11 short runs                        --     1
sum                                                                                            546
=================================  ==============  ===================================  =====  ===========

The two command benches print the CPU minutes of their own ngspice runs in
their logs (the line ``# cpu``), 131.0 for transfer and 29.3 to 41.3 a
corner for supply_noise. The decks print no CPU time, so the remaining
234 minutes are split in proportion to the wall time of each deck's runs,
taken from the times of their files, which add up to 322 minutes with
about 11 simulations on the 8 cores. The build, the unit tests and the
logic smoke test take well under a minute.

The clean-clone ``.ci/run`` of commit c10b472 ran every deck that holds
line A on its extraction, with the fingers of each device merged into one
instance (doc/layout.rst section 5), and the drawn line's own configuration
before the converter's. It printed 615.8 CPU minutes and 97 minutes 36
seconds of wall time on 8 cores, of which the hand runs of design failure
24 shared about 15 minutes. The convert deck at fast and the quiet
supply-noise frame at skew_fast found no operating point, so their frames
and the supply-noise frames that follow at skew_fast are missing from the
total. The table below splits it in the same way as the one above.

=================================  ==============  ===========
Bench                              Corners         CPU minutes
=================================  ==============  ===========
transfer                           tt              149.6
supply_noise                       four of five    144.4
lsb_supply                         all five        93.8
loop                               tt, slow, fast  44.9
convert                            tt, slow        44.0
lsb, converter's configuration     all five        39.9
lsb, drawn line's configuration    all five        38.4
lsb_temp                           tt              32.1
mismatch                           tt              27.8
ref_startup, flop_reset, faults    all five        1.0
sum                                                615.8
=================================  ==============  ===========

The transfer frames took 149.6 CPU minutes against 131.0 on the schematic,
and a supply-noise corner 33.2 to 42.9 against 29.3 to 41.3. The extracted
line therefore adds about a seventh to a frame, and the lsb row now runs in
both configurations.

4 What remains over
===================

CI needs 2.7 times its budget. The 45 conversion frames of transfer and
supply_noise take 57% of it, the convert deck 9% and the block decks 34%. A 4 ns frame costs
6 to 8 CPU minutes against the 2 of the TROPS architecture, because at the 5 ps limit that the
step record sets, its 170 to 230 simulated nanoseconds take 34 000 to
46 000 time steps of about 1 000 transistors. The 200 MHz clock and the
short gate have already removed the idle time and 300 transistors. What
would bring CI down further changes what a row measures, so each needs its
own reason and a step record:

1. Fewer aggressor phases in supply_noise. The loop delay is not a multiple
   of the 10 ns aggressor period, so each lap meets the aggressors at
   another phase, and all four phases read the quiet code at all five
   corners in this run.
2. Shorter trains in lsb_supply, whose three supplies each run a full-scale
   train.
3. A coarser limit in the block decks where their record allows it.

The budget stays in signoff/pending with this run's total.

The clean-clone ``.ci/run`` of commit 5e7653b ran every deck that holds a
line on the extractions of both lines A and B. It printed 464.0 CPU minutes
and 78 minutes 39 seconds of wall time on 8 cores, which it shared with
hand runs of the lsb_temp, lsb and loop decks for about its first hour. Two
runs are missing from that total: the drawn lines' own lsb row stopped
before it ran (its deck uses no ``vdd``, and the row gave no reason for it
yet), and the loop deck at slow stopped at its fourth run (design failure
27). The transfer frames took 96.7 CPU minutes against 149.6 in the CI of
commit c10b472; their logs print the same 20 frames. The table below
splits the total in the same way as the ones above.

=================================  ==============  ===========
Bench                              Corners         CPU minutes
=================================  ==============  ===========
supply_noise                       all five        137.3
transfer                           tt              96.7
lsb_supply                         all five        85.5
lsb, converter's configuration     all five        40.5
convert                            tt, slow, fast  40.1
lsb_temp                           tt              25.3
loop                               tt, fast        24.7
mismatch                           tt              13.2
ref_startup, flop_reset, faults    all five        0.6
sum                                                464.0
=================================  ==============  ===========

The drawn lines' own lsb deck ran in 4 minutes of wall time at tt on the
shared machine (doc/layout.rst section 5), against about 8 minutes for the
converter's lsb deck in the same CI, so it takes less than the 38.4 CPU
minutes that the drawn line's configuration spent on the converter's lsb
deck in the CI of commit c10b472. The budget of 200 CPU minutes is missed
by more than twice, and the two-core machine of the plan's section 4 would
need about four hours.

The clean-clone ``.ci/run`` of commit 22236e9, which holds the fixes of
both misses, was green (SIGNOFF PASS for the drawn lines, SIGNOFF OPEN for
the converter) and printed 701.0 CPU minutes and 109 minutes 52 seconds of
wall time on 8 cores, with nothing else running. Its transfer frames took
149.1 CPU minutes and its supply-noise frames 214.6, against 96.7 and
137.3 for the same frames in the run of commit 5e7653b, so the host ran
about 1.5 times slower in that run; the figures of a run on this machine
vary by that much. That run is within 10 minutes of the 120 minutes that CI
may take on 8 cores.

The cell and reference of design failure 28 and the two rows of the lsb
bench at 100 C (six more lsb runs) raised the total again. The clean-clone
``.ci/run`` of commit 67e7787 printed 734.7 CPU minutes and 98 minutes 43
seconds of wall time on 8 cores, with nothing else running for all but its
last minutes. Its transfer frames took 151.4 CPU minutes and its
supply-noise frames 196.8, which leaves 386.5 for the decks, the drawn
lines' configuration and the build. It failed on the convert deck at fast,
which found no operating point (design failure 29).
The clean-clone ``.ci/run`` of commit 031c158, which mends that deck, was
green (SIGNOFF PASS for the drawn lines, SIGNOFF OPEN for the converter)
and printed 768.1 CPU minutes and 103 minutes 33 seconds on 8 cores.
