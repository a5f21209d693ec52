=====================================
Delay cell and reference over corners
=====================================

The converter still runs the first-cut cell, gate and reference. The wide
cell of commit 0e3d39d, the short gate and the process-tracking reference
below were designed and run in their own benches, but they are not yet in
the converter. A whole-converter frame with the wide cell and the 260-stage
gate took up to 67 CPU minutes (9.5 ns at tt), and the wide cell with the
short gate and the first-cut reference gives 20.5 ps at fast (section 4).
This note records what they give.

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
MN2                           6                    MN1 alone sets the falling trip
MN1                           5                    pull-down against MNF
MNF (feedback to ``vrefh``)   18                   holds ``nn`` at ``vrefh``
MPF (feedback to ``vrefl``)   18                   holds ``np`` at ``vrefl``
four slow stages              20 / 6.7, L 0.5      loop delay with little mismatch
output inverter               4 / 2                sharp edges into the next cell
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

``vrefh`` is the source of an lvt NMOS follower whose gate sits a PTAT drop
below ``vdda``. The follower's VGS moves with the NMOS corner, so ``vrefh``
rises where the NMOS devices are fast. ``vrefl`` is the drain of a
diode-connected lvt PMOS hung from ``vdda``, so ``vrefl`` rises where the
PMOS devices are fast and the low threshold follows the PMOS corner. The PTAT
drop offsets the negative tempco of the PMOS diode. Both outputs are
decoupled to ``vdda`` by 20 pF of MIM capacitance and carry 20 to 30 uA of
bias, because every cell draws about 0.1 pC from ``vrefh`` in each pass of a
pulse, and a reference with 3.3 pF and a weak follower lost 13 ps of shrink
at fast to the droop.

The reference was sized by a search over its resistor lengths, follower and
diode sizes and bias currents (hand runs of ten cells driven by an eleventh
on ideal supplies), and then run in the lsb bench. The table below gives two
attempts, both with a core current of about 3 uA (RP L 24.7), RA L 72.6, an
lvt follower of W 60 L 4 biased at about 21 uA and an lvt PMOS diode of
W 30 L 1. They differ only in the diode's bias. Both were run through
``signoff sim signoff/trops.toml lsb --corner CORNER`` on a working tree that
held the cell of 0e3d39d, this reference in xschem/trops_bias.sch and an lsb
deck changed to drive cell 1 from a driver cell and to print the mean shrink
of cells 1 to 8 on the last of twenty 4 ns pulses, with a 10 ps step limit.
Neither that reference nor that deck is committed, and the figures were not
checked with the step limit halved.

==========  ===========================  ===========================
Corner      Diode bias 9 uA (ps, drift)  Diode bias 30 uA (ps, drift)
==========  ===========================  ===========================
tt          48.6 (+0.1%)                 39.7 (-4.5%)
slow        59.7 (+8.6%)                 46.6 (-11.3%)
fast        30.5 (-4.1%)                 24.8 (-5.9%)
skew_fast   44.2 (+13.1%)                34.2 (-7.3%)
skew_slow   54.4 (-1.6%)                 46.7 (-4.1%)
==========  ===========================  ===========================

The first attempt holds all five corners inside 28 to 60 ps, but with 0.3 ps
to spare at slow, and the second loses fast. The ratio of the largest to the
smallest shrink stays near 1.9, against the 1.6 that the 32 to 52 ps budget
allows, for the reason given in section 2. Both attempts miss the 0.5% load
drift of the budget by a wide margin, so the reference's outputs still move
under the cells' charge within a train. In the hand runs the first attempt
held the LSB within -6.4% and +4.7% of its 27 C value from -20 to 100 C and
changed it by 0.054 %/mV of supply.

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

With the first-cut reference the wide cell gives the LSB below (lsb deck
with its 5 ps limit, same branch). The fast corner falls to 20.5 ps, so the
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
slow and skew_slow, so the minimum width of the wide cell lies above it
there, and its stretch must be checked again before the wide cell goes in.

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
