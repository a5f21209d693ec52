============
CPU budget
============

One ``.ci/run`` must stay under 200 CPU minutes, so that a two-core machine
ends it within 120 minutes. It prints its own CPU time, the user and system
time of every child, beside its wall time. The first cut does not fit. The
clean-clone run of commit 8bef9ce took 606 CPU minutes and 89 minutes of wall
time on 8 cores, and the run of commit 3c43021 439 CPU minutes and 82
minutes. Most of it goes to whole-converter frames.

1 Cost of one frame
===================

A frame is one conversion deck: the pulse enters at 120 ns and the transient
stops when ``done`` rises. ``make framecost`` converts 0.5, 4 and 9.5 ns at
tt with the decks' own step settings and prints each frame's CPU minutes.
The table below gives its output with the 50 ps limit that CI uses, and hand
runs of the 9.5 ns deck with finer limits. Every run shared the 8-core
machine with six to fourteen other simulations, which inflates CPU time by
up to about 40% against a quiet machine (the 9.5 ns frame at 50 ps took 5.2
CPU minutes beside six others and 7.2 beside fourteen).

=========  ==========  ==========  ==========  ============================
Width      50 ps       10 ps       5 ps        Source
=========  ==========  ==========  ==========  ============================
0.5 ns     1.87        --          --          make framecost
4 ns       3.51        4.5         --          make framecost, hand run
9.5 ns     7.18        --          11.1        make framecost, hand run
Mean       4.19        --          --          make framecost
=========  ==========  ==========  ==========  ============================

Every run peaks at 1.2 GB, most of it the kit's models. About 1.9 CPU
minutes of each frame do not depend on the width (reading the models, the
operating point, the 120 ns before the pulse and the wait for ``done`` after
it), and the rest grows with the time that the pulse circulates. At 9.5 ns
a 5 ps limit costs about twice as much as 50 ps, and 2.5 ps doubles it again
(23 CPU minutes at tt). The gate's
260 inverters hold half of the converter's 1180 transistors.

2 Frames of each row in CI
==========================

The table below counts the frames that each bench of CI simulates and
estimates their cost from the tt frames above, at 50 ps and at 5 ps. Frames
at other corners are taken at the tt cost, because their laps are fewer and
longer and the active time of a frame changes by well under a factor of two
between corners.

=================================  ==============  ======  ===========  ==========
Bench (rows)                       Corners         Frames  50 ps (min)  5 ps (min)
=================================  ==============  ======  ===========  ==========
transfer (function_tt)             tt              20      90           170
supply_noise                       all five        25      90           170
boundary (own row)                 tt              24      50           90
overrange (own row)                tt              4       30           60
convert (function_corners, power)  tt, slow, fast  9       60           110
block benches                      up to five      --      40           70
sum                                                82      360          670
=================================  ==============  ======  ===========  ==========

Each command bench prints the CPU minutes of its own ngspice runs in its log
(the line ``# cpu``). The clean-clone CI of commit 3c43021 took 439 CPU
minutes in all, with the block decks at 5 ps, and its command benches
printed the figures below.

=====================  ================================  ===========
Bench                  Corners (CPU minutes)             CPU minutes
=====================  ================================  ===========
transfer               tt                                90.5
supply_noise           tt 22.9, slow 17.3, fast 24.8,    111.6
                       skew_fast 31.8, skew_slow 14.8
boundary               tt                                38.8
overrange              tt                                18.0
the rest               convert, block decks, fault run   180.4
=====================  ================================  ===========

The transfer matches its estimate, and the rest (the convert deck at three
corners, the block decks at 5 ps with lsb_temp cut off at its 30-minute
time-out, and the fault run) is nearly twice the estimate above. At 5 ps,
which the step record asks for (doc/step_record.rst), the whole-converter benches
alone come to about three times the budget.

3 What remains over
===================

The step record wins over the budget, so the budget must come from the
frames themselves. The order of the work is:

1. The short gate of doc/corners.rst section 4, which halves the transistor
   count.
2. Fewer idle steps. The pulse can enter earlier than 120 ns, and the logic
   waits several clock cycles after the last lap before ``done``.
3. The own rows boundary and overrange move to recorded make targets.
4. The transfer's twenty frames are the locked function_tt row, and stay.

Until then CI runs the whole-converter decks at 50 ps, which fails the step
record, and both the step record and the CPU budget stand in signoff/pending.
