=========================
Conversion control timing
=========================

``trops_logic`` runs from a 200 MHz bench clock. Its windows are module
parameters given in nanoseconds. Each is rounded up to whole clock cycles at
elaboration, and the cycle and dead-window counters take their widths from
the largest count they hold (``$clog2``). Elaboration stops with an error
when a window breaks one of the rules in the table below, so a different
bench clock only needs ``CLOCK_PS`` and, where a rule fails, the window it
names.

1 Windows
=========

The table below lists the parameters at their defaults.

===============  =======  ======  ==================================================
Parameter        Value    Cycles  Rule
===============  =======  ======  ==================================================
``CLOCK_PS``     5000     --      bench clock period
``CLEAR_NS``     10       2       ``clear`` resets flip-flops, gate latches and lap counter
``DEAD_NS``      35       7       at least one cycle longer than ``LOOP_MAX_NS``
``SETTLE_NS``    10       2       ``arm`` low before the code is latched
``NO_PULSE_NS``  100      20      ``busy`` must rise this soon after ``ready``
``TIMEOUT_NS``   760      152     at least ``NO_PULSE_NS`` + ``CONVERT_NS`` + ``DEAD_NS`` + 3 cycles
``LOOP_MAX_NS``  30       6       loop delay budget at slow
``CONVERT_NS``   600      120     longest conversion from the pulse's arrival
``FRAME_NS``     1000     200     clear, time-out, settle and 2 cycles fit in a frame
===============  =======  ======  ==================================================

``CONVERT_NS`` covers the two worst conversions of a 9.5 ns pulse. At fast,
where the smallest LSB is 28 ps, the stretched 9.9 ns pulse makes
9.9 ns / (16 x 28 ps) = 22 laps of about 12 ns (264 ns). At slow it makes
about 15 laps of up to 30 ns (450 ns). The window is set to the 600 ns that
the budget allows a 9.5 ns conversion at slow, which leaves room for a
smaller LSB there. The time-out therefore ends a frame at most 760 ns after
``ready``, and the longest frame from ``start`` to ``done`` is 158 cycles
(790 ns), inside the 1 us frame of 1 MS/s.

The pulse is declared dead when the synchronised Gray lap pair has not
changed for ``DEAD_NS``. A live pulse changes the pair once a lap. Because
the synchroniser may take the old value at the edge next to a change, a lap
of length L can leave the pair unchanged for up to ceil(L / T) + 1 cycles of
period T, which is 7 cycles for a 30 ns loop at 5 ns. A lap of 11 to 12 ns at
fast spans two to three cycles, and the pair still changes every lap. After
the last change ``done`` rises 11 to 12 cycles later (2 synchroniser
cycles, the dead window and the settle window), 55 to 60 ns.

2 Frame in the decks
====================

In d_cosim the logic is reset only by a clock edge taken with ``rst_n`` low,
because every input starts at 0 and the asynchronous reset never sees a
falling edge. The first clock edge, at 2.5 ns, must therefore come before
the release (design failure 14).
The table below gives the times that every whole-converter deck uses.

===================================  ==========
Event                                Time (ns)
===================================  ==========
first clock edge, logic reset        2.5
``rst_n`` released                   3.5
``start`` raised                     4
``start`` sampled, ``clear`` rises   7.5
``clear`` falls, ``arm`` rises       17.5
pulse enters                         20
===================================  ==========

The convert deck repeats the frame at 1 and 2 us, with ``start`` at 1004
and 2004 ns and the pulses at 1020 and 2020 ns. The supply-noise
aggressors still toggle at 100 MHz, started 0, 2.5, 5 and 7.5 ns after the
pulse's rising edge.
