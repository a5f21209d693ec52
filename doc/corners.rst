=====================================
Delay cell and reference over corners
=====================================

The converter runs the wide cell of commit 0e3d39d, the regulated
reference of section 3 and the first-cut gate. The short gate of section 4
was designed and run in its own benches, but it is not yet in the converter.
A whole-converter frame with the wide cell and the 260-stage gate took up to
67 CPU minutes (9.5 ns at tt). This note records what the blocks give.

1 Delay cell
============

The cell of commit 0e3d39d is a modified Schmitt inverter, four slow inverters and an output
inverter. The four slow stages carry most of the loop delay, about 0.83 ns a
cell at tt, so that the input gate can be short. Their devices are large
because the random part of a cell's shrink falls with device area. With the
kit's mismatch models the first cut (Schmitt 1 / 1 / 0.5 / 0.42 with
feedback devices 0.42 / 1.5, two W 0.84 / 0.42 L 0.5 stages) had 7.9 ps
sigma a cell, most of it from the small L 0.5 stages. The sizes below give
about 2.6 ps sigma in the same hand run (Schmitt 1.7 ps, slow stages
1.9 ps, output inverter 1.2 ps).

The table below lists the sizes. All lengths are 0.15 um unless given.

============================  ===================  ====================================
Device                        W (um)               Reason
============================  ===================  ====================================
MP1, MP2 (pull-up stack)      12                   low mismatch, fast rising output
MN2 (lvt)                     6                    low trip, so ``vrefh`` stays above 0.3 V
MN1                           4.2, L 0.3           weak against MNF (design failure 28)
MNF (feedback to ``vrefh``)   18                   holds ``nn`` at ``vrefh``
MPF (feedback to ``vrefl``)   18                   holds ``np`` at ``vrefl``
four slow stages              20 / 6.7, L 0.5      loop delay with little mismatch
output inverter               4.3 / 2.1            sharp edges into 7 fF of drawn wire
tap buffer                    0.84 / 0.42          decides with the Schmitt output
============================  ===================  ====================================

2 Shrink against a forced ``vrefh``
===================================

The vrefh_sweep bench drives eight cells from a ninth, as the gate drives
cell 1, loads them with the next cell and the flip-flops, and forces
``vrefh``, with ``vrefl`` at ``vdda`` - 0.6 V. The table below gives the
shrink per cell of a 4 ns pulse (``signoff sim signoff/trops.toml
vrefh_sweep --corner CORNER``, cell of commit 0e3d39d, 5 ps step limit).
The bench runs on ideal supplies, without the package of the converter, and
its figures have not yet been checked with the step limit halved.

=============  =====  =====  =====  =====  =====  =====  =====  =====
``vrefh`` (V)  0.5    0.6    0.7    0.8    0.9    1.0    1.1    1.2
=============  =====  =====  =====  =====  =====  =====  =====  =====
tt (ps)        14.3   26.5   38.4   48.7   55.5   57.9   58.5   59.3
slow           27.2   42.2   54.4   60.7   61.7   61.9   62.6   63.7
fast           -1.9   7.1    16.2   24.9   32.2   36.4   37.9   38.8
skew_fast      6.0    16.4   26.8   36.5   44.4   48.7   49.8   50.2
skew_slow      24.7   38.1   49.2   55.0   56.2   56.8   58.0   59.5
=============  =====  =====  =====  =====  =====  =====  =====  =====

The largest shrink is 38.8 ps at fast and 50.2 ps at skew_fast, above the
36 ps that the budget asks for. A fixed ``vrefh`` still cannot hold every
corner inside 28 to 60 ps. At the ``vrefh`` that gives 40 ps at tt (0.715 V,
or ``vdda`` - 1.085 V) the fast corner shrinks 25 ps.

The ``vrefh`` that gives 40 ps is 1.084 V below ``vdda`` at tt, 1.115 V at
slow, 1.056 V at skew_fast and 1.083 V at skew_slow, while fast needs 0.9 V
or less and saturates near 39 ps. Fast and slow shift the threshold voltages
by about the same amount in opposite directions, so a reference whose
``vrefh`` moves in proportion to the threshold shifts cannot place both.
Fast is the outlier because it is the only corner where high supply, cold
mobility and low thresholds all speed up the edges. With ``vrefl`` raised to
``vdda`` - 0.3 V, or tied to ``vdda``, the same pattern holds (sweeps with
``--at vrefl_drop=0.3`` and ``--at vrefl_drop=0``).

3 Reference
===========

The reference in xschem/trops_bias.sch makes two targets and copies each to
its output through a regulator. The high target ``th`` is the source of an
NMOS follower (W 50 L 4, about 21 uA) whose gate sits a PTAT drop below
``vdda``, so it rises where the NMOS devices are fast. The drop is 1.7 core
currents through RA (L 100), and the core current of about 3 uA is a PTAT
delta VGS across RP (L 24.7). The low target ``tl`` is the source of a
diode-connected lvt NMOS (W 130 L 1, about 3 uA) hung from ``vdda`` in weak
inversion, so it also rises where the NMOS devices are fast, and it rises
with temperature. The start-up branch of the first cut pulls the core's PMOS
gate down until the core runs, and MS5 (W 2 L 4) lifts ``vg`` during the
ramp.

The ``vrefh`` regulator has a PMOS input pair with an NMOS mirror and a
12 uA tail, because ``vrefh`` sits between 0.32 and 0.63 V over the corners
and crossings. It drives an lvt NMOS pass device (W 200 L 0.5) that sources
the cells' charge, with a 60 uA standing sink. The ``vrefl`` regulator is a
five-transistor amplifier with an NMOS pair and a 24 uA tail, and drives an
lvt PMOS sink (W 100 L 0.5) against a 9 uA standing pull-up, because the
cells return charge into ``vrefl``. Both outputs are decoupled to ``vdda``
by eleven 30 um squares of MIM, about 20 pF each. The tables below that name
a commit were made with the reference of that commit.

With ideal references the cells of the lsb bench draw 0.2 mA on average
from ``vrefh`` and return 47 uA into ``vrefl`` during a train at the tt loop
period, with peaks of 1.7 mA (hand run, 20 ps step limit). The first attempt
had no regulators: ``vrefh`` was the follower's source and ``vrefl`` the
diode's drain, each with the same 20 pF. Its follower can only source and
its diode can only pull up, so by the last pulse of a train ``vrefh`` had
fallen 0.2 V and ``vrefl`` had risen 0.17 V against ``vdda`` at tt, and the
shrink fell 12%. The second attempt holds both outputs within about 4 mV of
their targets at tt and 11 mV at slow once the train has run three laps,
and it lifts the loaded LSB at fast from 29.9 to 32.8 ps.

The table below gives both attempts in the lsb bench (``signoff sim
signoff/trops.toml lsb --corner CORNER``, 5 ps step limit, cell of commit
0e3d39d). The bench drives cell 1 from a driver cell and runs as many laps
of 4 ns pulses as a stretched 9.5 ns pulse needs, at a loop period of 1.1
times the sixteen cells' delay plus 1.3 ns. The LSB is the mean shrink of
cells 1 to 8 on the last pulse, and the drift compares it with the first
pulse. The figures have not been checked with the step limit halved.

==========  ===========  ===========  ===========  ===========
Corner      First LSB    First drift  Second LSB   Second drift
            (ps)         (%)          (ps)         (%)
==========  ===========  ===========  ===========  ===========
tt          46.86        -12.07       47.73        +5.36
slow        53.12        -6.74        52.54        +6.41
fast        29.92        -14.39       32.82        +7.47
skew_fast   44.42        +8.16        41.21        +10.46
skew_slow   51.95        -12.85       54.74        +3.73
==========  ===========  ===========  ===========  ===========

Both attempts hold every corner inside 28 to 60 ps. The second is kept,
because it narrows the ratio of the largest to the smallest corner from 1.78
to 1.67 and leaves fast 4.8 ps above the limit instead of 1.9 ps. It still
misses the 32 to 52 ps budget at slow and skew_slow and the 0.5% load drift
at every corner. The drift of the second attempt comes from the first lap.
The regulators take about three laps to settle and ring on the way, so the
first pulse passes while ``vrefh`` is still 10 to 50 mV below its settled
value (hand run at tt), and every later pulse sees the settled value. A
faster, well-damped regulator loop or more charge on ``vrefh`` is needed.

The table below gives the other figures of the second attempt from the same
runs. The minimum width is the narrowest pulse at cell 1's input that cell 1
passed, found by halving the source width seven times.

==========  ===========  ====  ===========  ============  ============  ===
Corner      Period (ns)  Laps  First pulse  Line B (ps)   Min width     CPU
                               (ps)                       (ps)          (min)
==========  ===========  ====  ===========  ============  ============  ===
tt          15.51        14    45.31        47.82         321           5.2
slow        18.32        13    49.38        53.56         382           5.2
fast        12.35        21    30.53        33.29         242           7.9
skew_fast   14.00        17    37.31        41.25         275           5.4
skew_slow   16.08        12    52.77        54.93         345           6.0
==========  ===========  ====  ===========  ============  ============  ===

The second attempt starts within 0.19 us of the end of a 10 us supply ramp
at every corner (``signoff sim signoff/trops.toml ref_startup --corner
CORNER``: 0.07, 0.17, 0, 0 and 0.19 us at tt, slow, fast, skew_fast and
skew_slow). At tt its LSB moves from -5.2% at -20 C to +1.6% at 100 C
against 27 C (lsb_temp, 45.25, 46.60, 47.73, 48.35 and 48.52 ps at -20, 0,
27, 60 and 100 C), inside the 6% row and outside the 3% stretch. The LSB
rises with temperature, so ``vrefh`` must fall faster with temperature than
its present -0.6 mV/K, which a larger share of PTAT drop gives. The supply
sensitivity is 0.051 %/mV at tt and 0.115 %/mV at slow (lsb_supply, 50.17,
47.73 and 46.24 ps at tt and 52.54, 47.14 and 43.14 ps at slow, at 1.7, 1.8
and 1.9 V), so slow misses the 0.1 %/mV budget and meets the 0.2 %/mV row.
Fast reads 0.132 %/mV (42.05, 37.16 and 32.82 ps) and skew_fast 0.169 %/mV
(53.85, 46.07 and 41.21 ps), and skew_slow has not been run. The shrink
falls with the supply although both targets follow ``vdda``, so the
regulated reference cancels less of the cells' own supply slope than the
first cut did.

4 Input gate for the wide cell
==============================

A first gate for the wide cell was designed on a branch whose commit
(b20a17f) is no longer in the repository. Its figures were a loop delay of
12.05 ns at fast and 19.0 ns at slow, 2.63 ps sigma of width change over ten
samples at tt, and a systematic width change of up to +3.3 ps at fast. The
gate was built again on branch ``wide`` (commit 22fd0d9), together with the
wide cell of commit 0e3d39d and the first-cut reference. It keeps every port
and latch of the first-cut gate and changes the delay path as the table
below gives.

==============================  ==================  =====================
Part                            Size (um)           Supply
==============================  ==================  =====================
recirculation and mux NANDs     16 / 16             filtered ``vdelay``
delay chain                     112 stages, 16 / 8  filtered ``vdelay``
copy of a cell's slow stage     20 / 6.7, L 0.5     ``vdda``
copy of a cell's output stage   4 / 2               ``vdda``
``vdelay`` feed                 about 3 ohm of m1   from ``vdda``
``vdelay`` decoupling           about 39 pF of MIM  --
==============================  ==================  =====================

The gate has 320 transistors against 610. The copies make cell 1 see the
edges of a neighbouring cell. The table below gives the loop deck with a
5 ps limit (``signoff sim signoff/trops.toml loop --corner CORNER`` on that
branch). The width change is given at the minimum width, the minimum plus
4 LSB, 4 ns and 9.9 ns.

======  ==============  ==================================  =========
Corner  Loop delay (ns)  Width change (ps)                  Worst (ps)
======  ==============  ==================================  =========
tt      15.63           -1.40 / +0.85 / +1.56 / +1.12       +1.56
slow    18.99           -0.94 / +0.02 / -1.97 / -0.37       -1.97
fast    12.03           -2.81 / -1.64 / +0.67 / +3.28       +3.28
======  ==============  ==================================  =========

The gate meets its 2 ps budget at tt and slow but not at fast, where the
sixteen cells delay about 9.8 ns, so that at 9.9 ns the next lap's leading
edge enters the gate as the trailing edge leaves it. With 104 stages and the
copies on ``vdelay`` the loop was 11.90 ns at fast, under the 12 ns budget,
and the change reached +4.23 ps. A stiffer or softer filter (10 ohm, or
10 ohm with 80 pF) made the spread over widths larger, and two slow copies
or none moved every width by about -25 or -7 ps. The step record and the
mismatch run of this gate have not been made.

With the first-cut reference the wide cell gives the LSB below (the former
lsb deck, cells 2 to 8 behind a buffer, with its 5 ps limit, same branch). The fast corner falls to 20.5 ps, so the
wide cell cannot go into the converter before the process-tracking
reference of section 3.

==========  ========  ==============
Corner      LSB (ps)  Load drift (%)
==========  ========  ==============
tt          34.82     +1.18
slow        54.40     +1.28
fast        20.47     +1.43
skew_fast   32.67     +0.73
skew_slow   46.55     -0.53
==========  ========  ==============

In the same deck's narrow-pulse part a 0.45 ns pulse fired no cell at tt,
slow and skew_slow. The lsb deck now searches the minimum width instead,
and finds 242 to 382 ps at cell 1's input over the five corners (section 3),
so the 0.4 ns stretch still puts 0.5 ns well above it.

4.1 Rebuilt gate
----------------

The gate in xschem/trops_gate.sch was rebuilt from the table above with 320
transistors. The recirculation and mux gates are NANDs, so the loop input
sees 16 um of PMOS and 16 um of NMOS gate, about the load of a cell input. The
112-stage chain ends in the copies of a cell's slow and output stages on
``vdda``. ``vdelay`` is fed through W 2 L 96 of metal 1 (about 6 ohm) and
decoupled by twelve 40 um MIM squares (about 39 pF).

The over-range latch now sets while ``loop`` is high after the started latch
has set and before busy sets. This window holds the whole stretched pulse and
its release, so a pulse shorter than the loop by less than the stretch no
longer merges with its own returning edge. The loop deck checks it with a
pulse 0.2 ns shorter than its loop delay (``ovr_set_under_loop``).

The feed resistor sets how the chain's own supply droop and the bounce of
``vdda`` reach the edges. The table below gives the width change at fast for
three feeds (hand runs of the loop fixture at four fixed widths near the
deck's, 5 ps step limit).

========  =================  =================  ===========  ===========
Feed      Near minimum (ps)  Minimum + 4 LSB    4.3 ns (ps)  9.9 ns (ps)
========  =================  =================  ===========  ===========
1 ohm     -4.81              -3.66              --           +2.65
4.5 ohm   -2.56              -0.68              -0.06        +2.62
9 ohm     +0.67              +3.90              --           -0.19
========  =================  =================  ===========  ===========

A larger feed moves the narrow pulses up by about 1 ps per ohm at tt and at
fast, while the 9.9 ns change at fast, where the next leading edge reaches the
gate as the trailing edge leaves it, falls only above about 5 ohm. The 6 ohm
feed was run through the loop deck at three corners (``signoff sim
signoff/trops.toml loop --corner CORNER``, 5 ps step limit), with the results
below.

======  ===============  ==================================  =========
Corner  Loop delay (ns)  Width change (ps)                   Worst (ps)
======  ===============  ==================================  =========
tt      15.64            +0.53 / +3.41 / +0.59 / +0.40       +3.41
slow    19.00            +2.05 / +3.70 / -2.07 / -0.93       +3.70
fast    12.04            -0.48 / +0.98 / +0.09 / +1.92       +1.92
======  ===============  ==================================  =========

The widths are the minimum width, the minimum plus 4 LSB, 4 ns and 9.9 ns as
before. The 6 ohm feed meets the 2 ps budget at fast but not at tt and slow,
where the narrow pulses widen. With a 3 ohm feed the same deck gave -2.28 /
+0.34 / +1.11 / +0.75 ps at tt and -3.63 / -1.98 / +0.09 / +2.83 ps at fast.
No single feed was found that holds all three corners.

Over ten mismatch samples at tt the 6 ohm gate's width change has 1.85 ps
sigma (row gate_mismatch, ``signoff sim signoff/trops.toml mismatch --corner
tt --samples 10``, 5 ps step limit). None of the figures of this section has
been checked with the step limit halved.
The minimum widths of the wide cell in the same runs are 326 ps at tt, 409 ps
at slow and 294 ps at fast, so the 0.4 ns stretch puts 0.5 ns well above them,
and 9.9 ns lies 2.1 ns under the fast loop.

5 Whole-converter cost
======================

One 9.5 ns frame at tt with the wide cell and the 260-stage gate took
66.9 CPU minutes with a 1 ns step limit and 0.1 fC charge tolerance, and a
0.5 ns frame 3.5 to 9 minutes depending on the step limit (hand runs under
/usr/bin/time, one thread). Device evaluation takes three quarters of the
time and the gate holds half of the transistors. The short gate halves the
transistor count, but a frame must fall near 2 CPU minutes before the five-
corner rows fit in CI, so the step settings and the number of frames of each
row are still to be chosen together. The first cut's own frame costs and the frames of
every CI bench are counted in doc/cpu_budget.rst.
