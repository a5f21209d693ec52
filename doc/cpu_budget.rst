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

2 Step limit of each bench
==========================

The step record (doc/step_record.rst) sets each bench's limit. The
conversion frames of transfer and supply_noise run at 5 ps, which the lap
trace passes at tt and at tt and 100 C. supply_noise at 50 ps failed its own
record, because one aggressor phase read one code more at 50 ps than at
25 ps at tt and 100 C. The convert deck runs three frames of 1 us each, and
at 5 ps it would cost about 40 CPU minutes a corner, so it keeps 50 ps, where
its own figures (range errors and power) pass its record against 25 ps at tt, fast and tt at 100 C.

3 Rows of CI
============

The boundary and overrange benches no longer run in CI. Their own rows
moved to benches/recorded.toml, which ``make recorded`` runs at every corner
outside CI, because their 28 frames at each corner alone would take more
than the whole budget. The table below gives every bench that CI runs, its
frames and its CPU minutes in the clean-clone CI named in the README.

=================================  ==============  ===============================  =====  =========
Bench (rows)                       Corners         Runs                             Step   Estimate
=================================  ==============  ===============================  =====  =========
transfer (function_tt)             tt              20 frames                        5 ps   117
supply_noise                       all five        25 frames of 4 ns                5 ps   140
convert (function_corners, power)  tt, slow, fast  3 decks of three 1 us frames     50 ps  42
mismatch (three own rows)          tt              10 samples of one lap            5 ps   16
lsb                                all five        5 runs                           5 ps   30
lsb_supply                         all five        5 runs of three supplies         5 ps   68
loop                               tt, slow, fast  3 runs                           5 ps   23
lsb_temp                           tt              1 run over temperature           5 ps   20
ref_startup, flop_reset, fault     all five        11 short runs                    --     2
sum                                                                                        458
=================================  ==============  ===============================  =====  =========

The estimates take about 5.8 CPU minutes for the mean transfer frame, from
its simulated time, and 5.6 for a 4 ns frame at 5 ps (section 1), 13.7 CPU minutes for the convert deck at 50 ps (its run
at tt), and the block decks' runs at tt of ``signoff sim`` beside other
simulations (loop 7.7 CPU minutes). The lsb decks took 5.2 to 7.9 CPU
minutes a corner for lsb, 11.6 to 16.5 for lsb_supply at tt, slow, fast and
skew_fast, and
19.8 for lsb_temp, two runs at a time on a shared machine, with the trains
of doc/corners.rst section 3. Each command bench prints the CPU minutes of its own ngspice runs
in its log (the line ``# cpu``). The clean-clone CI of commit 03b7cdc shared
its 8 cores with ``make recorded`` for its first 50 minutes, and its transfer
bench hit the 90-minute time-out with 17 of its 20 frames ended, so the
whole-converter benches now have longer time-outs (180 and 240 minutes).

4 What remains over
===================

With every deck at a limit that passes the step record, CI needs about twice
its budget, and the conversion frames take nearly three quarters of it. In a 4 ns frame
at 5 ps about 230 of the 330 ns simulated are idle: 80 ns before the pulse
and about 150 ns after its last lap, while the logic waits four unchanged
clock cycles and two more before ``done``. The step record wins over the
budget, so the budget stays in signoff/pending. The two items that would
bring it down most, neither of them made yet, are given below.

1. The short gate of the wide cell, which removes about 300 of the 1180
   transistors from every time step.
2. A shorter wait after the last lap. The 150 ns are set by the logic's
   clock cycles, so this is a change of the logic and its bench.
