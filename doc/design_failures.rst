=================
Design failures
=================

Each note below gives a failure met while the first cut was designed, its
cause and its fix. Figures name the run that made them. Runs marked as hand
runs were made outside the project's benches, on a copy of the circuit, and
are not repeated in CI.

1 LSB outside its range at the slow corner
==========================================

The lsb bench gives 75.1 ps at slow (ss, 1.7 V, -20 C) against a limit of
60 ps, and 29.0 ps at fast, 1 ps above the lower limit
(``signoff sim signoff/trops.toml lsb --corner slow`` and ``--corner fast``).
The shrink scales with the edge time of the cells, which is about 1.6 times
typical at slow, and the thresholds follow the corner's Vt. The reference
does not track process, so nothing pulls the shrink back.

Fix: not made yet. The row stands in the pending list. A reference whose
``vrefh`` falls at the slow corner and rises at the fast one, or a cell whose
shrink depends less on edge time, is needed before the corners close.

2 LSB supply sensitivity at the limit
=====================================

With a ``vrefh`` that was almost independent of ``vdda`` (+0.027 V/V), the
lsb_supply bench gave 57.8, 48.2 and 38.9 ps at 1.7, 1.8 and 1.9 V, which is
0.200 %/mV against the 0.2 %/mV limit. The high threshold of the Schmitt
inverter stays put while the switching point of everything around it moves
with the supply.

Fix: the reference now derives ``vrefh`` from a divider of ``vdda`` less a
temperature-dependent drop, so ``vrefh`` moves 0.68 V per volt of ``vdda``.
The bench gives 51.6, 47.6 and 44.5 ps, which is 0.086 %/mV
(``signoff sim signoff/trops.toml lsb_supply --corner tt``).

3 Temperature sweep that stayed at 27 C
=======================================

The first lsb_temp run printed the same LSB at all five temperatures and a
deviation of 0%. The deck set the temperature and then called ``reset``,
which restores the temperature of the deck's own header.

Fix: the temperature is set after ``reset``, and the deck prints ``vrefh``
at each temperature so that a sweep that does not move is seen at once.

4 Beta-multiplier reference without a temperature slope
=======================================================

A beta-multiplier core gave a ``vrefh`` slope near 0 mV/K, so it could not
supply the -1 mV/K that flattens the shrink (hand runs of the reference).

Fix: a VGS/R core, whose current falls with temperature, biases the output
stage.

5 Slow cells for the loop delay
===============================

Making the two inner inverters of the cell longer (L = 1 instead of 0.5)
would have put most of the 12 ns loop into the cells, but it raised the
shrink to 190 ps at typical (hand runs of a ten-cell chain), because the long
inverters' unequal rise and fall add their own width change.

Fix: the cells keep L = 0.5, and the gate carries the rest of the loop delay
in 260 fast balanced inverters, each of which passes half the cells' minimum
width.

6 One-shot that missed narrow pulses at slow
============================================

A flip-flop one-shot made of an input inverter and a NOR gate failed to set
on a 0.13 ns pulse at slow (hand runs of the flip-flop), because the extra
gate ate most of the pulse.

Fix: the clock pin drives one NMOS of a two-device stack directly, and the
stack's second device turns off after a delay. A pulse shorter than that
window still flips the latch.

7 Level reset that loses laps at fast
=====================================

A flip-flop reset while tap d(8+i) is high ignores a set edge on d(i) that
comes before that tap falls. At fast, with a 12 ns loop, a 9.9 ns pulse keeps
d16 high until after d8 rises again, so flip-flop 8 misses a set and the lap
counter loses two laps.

Fix: the reset acts on the rising edge of d(8+i) through the same one-shot
as the set. The flop_reset bench holds the reset tap high while a set edge
arrives, at every corner, and the planted fault level_reset puts the level
reset back to show that the bench catches it.

8 Cell mismatch of the first cut
================================

In a hand run with the kit's mismatch models, the first-cut cell's shrink had
7.9 ps sigma, which alone breaks the 3.5 ps spread of the seven cells of
line A. The small L 0.5 delay stages made most of it, and the random width
change of a delay chain grows with its delay at about 0.2 ps squared per ps
for W 1.26 / 0.42 L 0.5 inverters, against 0.007 for W 20 / 6.7.

The mismatch deck, which measures the cells inside the running loop with
cell 1 driven by the gate, later read more. Over ten samples at tt
(``signoff sim signoff/trops.toml mismatch --corner tt --samples 10``) the
seven shrinks of one sample spread by 10.8 to 26.4 ps sigma, and one cell's
shrink by 18.6 ps sigma pooled over the seventy. Why the hand run read less
was not traced.

Fix: the wide cell of commit 0e3d39d (about 2.6 ps sigma in the same hand
run). It is not yet in the converter (note 11).

9 Gate delay chain with 30 ps of random width change
====================================================

The 260-stage delay chain of the first-cut gate gives about 30 ps sigma of
width change with mismatch (a hand run of 36 of its stages gave 11.8 ps, and
the mismatch deck 35.2 ps over ten samples at tt).
The gate adds that change once in every lap, so the lap bin would carry it
into DNL.

Fix: the cells carry the loop delay and the gate keeps a short chain of
large stages. The gate designed for the wide cell gives 2.63 ps sigma
(doc/corners.rst section 4). It is not yet in the converter.

10 Reference droop under the wide cell
======================================

With the wide cell and the first-cut reference (3.3 pF on each output and a
follower biased at about 1 uA), the lsb bench read 20.3 ps at fast against
about 33 ps that the static sweep predicts at the same ``vrefh``. Every cell
draws about 0.1 pC from ``vrefh`` in each pass of a pulse, and the reference
droops through each edge.

Fix: 20 pF of MIM to ``vdda`` on each output and 20 to 30 uA of bias in the
process-tracking reference. The load drift within a train is still 4 to 13%
(doc/corners.rst section 3).

11 Whole-converter frames too slow for CI
=========================================

With the wide cell, one 9.5 ns frame at tt took 66.9 CPU minutes with a 1 ns
step limit and a 0.1 fC charge tolerance, and with KLU the transient
operating point failed at fast on a flip-flop's body node. CI cannot carry
the five-corner rows at that cost.

Fix: not made yet. The wide cell was taken back out of the converter (the
revert after commit 0e3d39d) until the short gate, the step settings and the
frame count of each row bring a frame near 2 CPU minutes.

12 Device bypass and looser tolerances move the full-scale code
===============================================================

To make the whole-converter frames cheaper, ngspice's device bypass, a
tighter charge tolerance, voltage-based truncation, Gear integration and a
tighter relative tolerance were each tried on the first cut's 9.5 ns
conversion at tt, against 205 with a 5 ps and with a 2.5 ps step limit (hand
runs of the conversion deck, one thread each, seven at once on an 8-core
machine). Bypass cut the 4 ns frame from 3.9 to 2.5 CPU minutes but read 190
at 5 ps. A 0.1 fC charge tolerance with bypass read 198 with a 1 ns or a
50 ps limit. Gear at 10 ps read 203, a 1e-4 relative tolerance at 50 ps read
204, and the truncation tolerance at 1 with a 200 ps limit read 202, as the
plain 50 ps limit does. Voltage-based truncation at 10 ps read 205, as a
plain 10 ps limit does in the plan's section 4.2. A charge tolerance of
0.01 fC with bypass and a 1 ns limit ended in a time reversal in the Icarus
shim.

Fix: none of these options is used. The step limit alone sets the accuracy,
and the frame's cost has to come from the circuit (doc/cpu_budget.rst).

13 Loop deck without end at a skewed hot crossing
=================================================

At sf, 1.7 V and 100 C (make crossings) the loop deck's pulse at the minimum
width plus 4 LSB died in line A, and the deck ran for over 20 CPU minutes
without ending, against about 9 at the other crossings. Its error branches
ended with ``stop``, which sets a breakpoint in ngspice's control language
and lets the script run on with undefined vectors.

Fix: the error branches end with ``quit 1``. The deck's first guess of the
minimum width (0.3 ns plus five LSB) lies under the cells' minimum width
where the LSB is small, so a pulse that does not pass the gate a second time
is now retried 4 LSB wider, at most four times. At sf, 1.7 V and 100 C the
second try passed, and the deck gave a loop delay of 17.91 ns and a gate
change of +2.15 ps.

14 Logic left in reset when ``rst_n`` rose before the first clock edge
======================================================================

To shorten the idle part of every frame, the conversion decks' reset was
released at 5 ns and ``start`` raised at 8 ns, so that the pulse could enter
at 70 ns instead of 120 ns. In a 130 ns run at tt (hand runs of the conversion
deck) ``clear`` and ``arm`` never rose. With the reset released at 5 ns they
never rose for any time of ``start`` tried (8, 12, 25 and 45 ns), nor with
the reset at 2 ns and ``start`` at 12 ns. With the reset released at 10 or
30 ns, and ``start`` after it, they rose at the first clock edge after
``start``. The
clock's first rising edge comes at 10 ns. The cause inside the d_cosim shim
was not traced further.

Fix: the decks released the reset at 12 ns and raised ``start`` at 14 ns,
so that ``clear`` rose at 30 ns, ``arm`` at 70 ns and the pulse entered at
80 ns.

When the bench clock moved to 200 MHz, whose first rising edge comes at
2.5 ns, the release was searched again in a hand run of the logic alone in
d_cosim (``start`` half a nanosecond after the release). Released at 0.5,
1.5, 2.0 and 2.4 ns the logic never raised ``clear``. Released at 2.6, 3.0,
3.5 and 5 ns it raised ``clear`` at 7.5 ns and ``arm`` at 17.5 ns. This
agrees with d_cosim starting every input at 0. The asynchronous reset branch
then never sees a falling edge of ``rst_n``, and only a clock edge taken
with ``rst_n`` low resets the logic. The decks now release the reset at 3.5 ns and raise
``start`` at 4 ns, and the pulse enters at 20 ns
(doc/logic_timing.rst).

15 Gate width change that follows the ``vdelay`` feed
=====================================================

The short gate runs its 112-stage chain from ``vdelay``, which is fed from
``vdda`` through a metal resistor and held by about 39 pF of MIM. With a
3 ohm feed the loop deck at fast moved a width by -3.6 ps at the cells'
minimum width and +2.8 ps at 9.9 ns. The filter's corner, about 1.4 GHz,
lies above the ringing of the package inductance with the decoupling (near
650 MHz), so the chain still saw the supply bounce of its own edges.

Fix: a feed of about 6 ohm (res_generic_m1, W 2, L 96) holds fast within
+1.9 ps, but the chain's own droop then widens narrow pulses at tt and
slow, by up to +3.4 and +3.7 ps at the minimum width plus 4 LSB. No single
feed holds all three corners within 2 ps, so the gate's systematic change
is still over budget at tt and slow (doc/corners.rst section 4.1). A 4.5 ohm
feed was also tried, but its transient operating point at slow had not
converged after 9 minutes, and the run was stopped.

16 Reference outputs that could drive one way only
==================================================

In the first attempt of the tracking reference ``vrefh`` was the source of
an NMOS follower and ``vrefl`` the drain of a diode-connected PMOS. The
follower can only source and the diode can only pull up, while the cells
draw charge from ``vrefh`` and return it into ``vrefl`` on every pass. In
the lsb bench's full-scale train ``vrefh`` fell by 0.2 V and ``vrefl`` rose
by 0.17 V against ``vdda`` at tt, and the last pulse shrank 12% less than
the first.

Fix: each output is now copied from its tracking target through a
five-transistor regulator that drives a pass device and works against a
standing current, so that both outputs can source and sink. The drift fell
to +3.7 to +10.5% over the five corners. It is still over the 0.5% budget,
because the regulators take about three laps to settle (doc/corners.rst
section 3).

17 Transient operating point of the converter under KLU
=======================================================

With the regulated reference in the converter the convert deck ended at
once at tt: gmin and source stepping failed, and the transient operating
point stopped with "timestep too small" and a singular matrix at a body
node of a flip-flop device. The same deck passed when run with ngspice's
own start-up file, and failed only with the sign-off's start-up settings,
which include ``ngbehavior=hsa``. It passed there without KLU, or with KLU
and a 1 Tohm shunt on every node.

The shunt alone was not enough for the supply-noise frames. With the 16
aggressor buffers in the deck, gmin and source stepping and the transient
operating point failed again at tt, so the four aggressor phases read no
code while the quiet frame converted to 86 (clean-clone CI of commit
494a895). In the same frame a gmin of 1e-10 S let dynamic gmin stepping
complete, and so did leaving KLU out.

At skew_fast the quiet frame still failed with a 1 Tohm shunt and gmin at
1e-10 S, with gmin at 1e-9 S and without KLU, and passed with a 1 Gohm
shunt (operating point and 0.3 ns of the frame, hand runs).

Fix: the whole-converter, loop and mismatch decks keep KLU and set
``option rshunt=1e9`` and ``option gmin=1e-10``. The shunt leaks at most
2 nA from any node, and the gmin conductances carry at most 0.2 nA. The
frames have been run with these settings only that far, at skew_fast.
Failure 20 later found the cause in the whole-converter decks, which no
longer set the shunt and gmin.

18 Time reversal in the Icarus shim in the convert deck at 200 MHz
==================================================================

With the bench clock at 200 MHz the convert deck at tt and its 50 ps step
limit printed two errors of the Icarus shim, ``time reversal
(4.37499e-07->4.374871646e-07)`` and ``(1.017499e-06->1.017489358e-06)``
(``signoff sim signoff/trops.toml convert --corner tt``). Both lie 10 to
13 ps behind a clock edge at which a logic output switches (``done`` of the
first frame at 437.5 ns, ``arm`` of the second at 1017.5 ns). ngspice then
rejected a time step that had already carried the shim past the edge. The
run went on and read the same codes (287, 287 and 15) and power (0.946 mW)
as at 50 MHz, but sign-off counts the error lines as a failed run, so
``function_corners`` and ``power`` were not measured. The conversion decks
at 5 ps printed no such error in any of their six runs at 200 MHz.

Fix: the convert deck runs at 25 ps, against which its figures were already
recorded. At 25 ps the deck of three frames printed no time reversal at tt,
slow or fast, and read no range error (codes 203 and 12 at tt, 187 and 14 at
slow, 291 and 17 at fast, ``signoff sim`` of commit 4ec6c0a).

19 Power over the row with the regulated reference
==================================================

The convert deck at 25 ps read 1.013 mW at tt over its two full-scale
frames at 1 MS/s, against the 1 mW row, with codes 204 and 12 and no range
error. The reference alone draws 182 uA from ``vdda`` (hand run of
trops_bias at tt), most of it in the two regulator tails of 36 uA each, the
60 uA standing sink of the ``vrefh`` pass device and the 21 uA follower.

Fix: the regulator tails are 24 uA (W 80 instead of 120). The reference then
draws 160 uA, and its outputs move by less than 1 mV (0.7426 and 1.2582 V
against 0.7418 and 1.2576 V), so the power should fall to about 0.97 mW.
With the smaller tails the lsb deck reads 47.80 and 32.86 ps at tt and fast
against 47.73 and 32.82 ps, with drifts of +6.0 and +7.8% against +5.4 and
+7.5%, and the lsb_temp deck 45.29 ps at -20 C against 45.25 ps (``signoff
sim``, 5 ps). The convert deck then read 0.971 mW at tt over its full-scale
frame (clean-clone CI of commit c8f8545).

20 Operating point of the converter while the logic's outputs are unknown
=========================================================================

The clean-clone CI of commit 4ec6c0a failed because the quiet 4 ns frame of
supply_noise at skew_slow found no operating point. Gmin stepping, source
stepping and the transient operating point all failed, with a singular
matrix at a body node of a dummy cell's feedback device, and the frame read
no code. Its aggressor frames, whose circuit at time zero differs only by
16 idle buffers, converted to 76. At tt every quiet, aggressor and transfer
frame reached its operating point only through ngspice's transient
fallback. Hand runs of the operating point and 0.3 ns of a frame showed the
result flipping with small changes: a 100 Mohm shunt passed at skew_slow
and failed at tt, and gmin at 1e-9 S did the opposite.

Icarus resets the logic only at the first clock edge (2.5 ns), so until then
its outputs are unknown, and the bridge into ``arm`` and ``clear`` gave half
of ``vdd`` for an unknown level. The gate's latches and the clear inputs of
the eight flip-flops sat at mid-supply in the operating point.

Fix: the bridge gives 0 V for an unknown level, which is the level that
reset gives both outputs. With this alone and KLU, without the shunt and
gmin of failure 17, the quiet and the aggressor frame reach their operating
point at all five corners, by gmin stepping and at tt by the transient
fallback (hand runs of the operating point and 0.3 ns at each corner). The
whole-converter decks no longer set the shunt and gmin. The loop and
mismatch decks, which have no logic, keep them.

``make framecost`` and ``make conversion`` then still found no operating
point at tt. They wrote their own model header with one ``.lib`` call and
ran ngspice with its default start-up file, so their frames were not the
frames that sign-off runs. A gmin of 1e-10 S or a 10 Gohm shunt let that
frame converge, which shows again how little separates the outcomes. Both
targets now run as command benches through ``signoff sim`` at tt, with the
sign-off's models and start-up settings, and their frames are those of the
transfer bench.

21 LSB over its limit on the first drawn line
=============================================

The first drawn line A read an LSB of 61.5 ps at tt against 47.8 ps on the
schematic (``signoff sim signoff/trops_line_a.toml lsb --corner tt``). Hand
runs of the lsb deck's single pulse on the extracted netlist, each with one
group of wiring capacitors removed, gave 58.0 ps with all of them and
47.7 ps without those of the cell-to-cell nets, while the cells' inner
nets moved it by 1.4 ps at most. Each cell-to-cell net carried 8.3 fF of
drawn wire, where the schematic's estimate was 1.5 fF, and the Schmitt
input's edge, which sets the shrink, slowed with it.

Fix: the output inverter that drives the net was resized (4 / 2 um to
4.3 / 2.1 um once the cell of failure 22 was drawn, whose nets carry
7.0 fF), and line B's estimated loads take the extracted 7.0 fF. Scaling
the output inverter by 1.25 had moved the single-pulse shrink from 58.0 to
45.3 ps in the same hand runs.

22 Fingers in other model bins than the schematic's devices
===========================================================

With the output inverter of failure 21 the drawn line read 49.2, 48.4,
47.0, 34.0 and 69.1 ps at tt, slow, fast, skew_fast and skew_slow, against
a line B of 44.5, 50.8, 29.5, 37.8 and 53.0 ps in the same runs. The cell
had been drawn with narrow fingers (MN1 4 x 1.25, MNF 8 x 2.25, MP1 and
MP2 3 x 4 um), and the kit's models are binned on the width of one finger,
while the circuit was sized on single devices. Hand runs at fast with the
fingers merged back into single devices gave 26.0 ps instead of 41.3 ps
(wiring removed in both), and merging only the Schmitt's input devices
moved the shrink from 47.1 to 19.8 ps.

Fix: every finger lies in the bin of its schematic device (doc/layout.rst
section 2), and the output inverter was sized again on that cell. The
extracted LSB is now 32.8 to 54.9 ps over the five corners.

23 Open input and output with a clean DRC, and lost resistors
=============================================================

The via2 and via3 that lift line A's input and output to metal4 were
drawn as 0.28 um boxes. Magic draws no cut in a contact box under the
contact's minimum size, and its DRC does not flag it, so both nets were
open while DRC passed. LVS found them. The vias are now 0.4 um.

Extracting the line in the session that drew it gave no resistor, because
the generated resistor cells then carried no device, and sign-off refused
the netlist. The extraction runs in a second Magic that reads the GDS.

Simulating every finger as its own device made the lsb deck take 19 CPU
minutes a corner against 6.4 on the schematic. The extraction merges the
fingers of a device into one instance with ``nf``, which takes 6.8 CPU
minutes and reads within 1.3% of the finger-by-finger netlist at tt and
fast.

24 No operating point at fast with the extracted line
=====================================================

With line A extracted, the loop deck and the convert deck found no
operating point at fast: gmin stepping, source stepping and the transient
fallback all failed, while the same decks converged at the other corners
and on the schematic. Short runs of each deck's first 0.3 ns at the five
corners (hand runs through ``signoff sim`` with the decks cut after their
first step) showed the loop, lsb, lsb_supply and mismatch decks converging
and the convert deck failing at fast alone. No net of the extraction is
left without a DC path.

Every fixture that holds the reference sets ``.nodeset`` guesses near
``vrefh`` and ``vrefl`` (0.43 and 0.68 of ``vdda``), and the whole-converter
decks first added a 10 Gohm shunt to their KLU setting. The convert deck
cut after its first 0.3 ns then converged at all five corners, and the
loop deck at fast ran on through the transient fallback. In the clean-clone
CI of commit c10b472 the whole convert deck at fast and the quiet
supply-noise frame at skew_fast still found no operating point. Hand runs
of those decks stopped after 0.05 ns, with their own stop time and step
limit, show why the cut copy misled: with the 10 Gohm shunt the convert
deck at fast failed with the deck's settings, with a 5 ps limit, with a
0.3 ns stop time, and with 100 gmin and source steps or 2000 iterations.

Fix: the whole-converter decks take the loop deck's 1 Gohm shunt and a gmin
of 1e-10 S, which draw at most 2 nA a node. Stopped after 0.05 ns, the
convert deck converged with them at tt, slow and fast and the quiet
supply-noise frame at all five corners, at fast through the transient
fallback (hand runs on the CI's decks of commit c10b472). The whole decks
with this setting have not run through CI.

25 Supply-sensitivity run too short at skew_fast
================================================

In the clean-clone CI of commit c10b472 the lsb_supply deck at skew_fast
gave no figure. At 1.7 V the last pulse of the train had not left line A
when the run ended, because the run allowed line A 30% more delay than it
has at the corner's own 1.9 V, and the extracted line at skew_fast slows by
more. The run now allows twice that delay. At skew_fast it then reads
48.77, 41.28 and 38.85 ps at 1.7, 1.8 and 1.9 V, 0.181 %/mV against the
0.2 %/mV limit (``signoff sim signoff/trops.toml lsb_supply --corner
skew_fast`` on commit 6879d5c).

26 The drawn line's own row judged on blocks that are not drawn
===============================================================

The analog configuration of the drawn line ran the converter's lsb deck,
which drives line A through a driver cell and loads it with line B, the
flip-flops and a load cell. None of those is drawn, so signoff judged the
row on their schematics and it stood open in the clean-clone CI of commit
c10b472, although the extracted line met it at every corner.

A first own deck held line A alone, driven by a source with a cell's edges
and loaded by capacitances equal to a flip-flop's input and a cell's input.
It read 44.71 ps at tt against 47.36 ps in the converter's lsb deck (hand
runs through ``signoff sim``, 2026-12-25), and 29.95 ps at fast against
32.80. Two causes: the cell's input edge sets most of cell 1's shrink (60
against 107 ps of rise moved the LSB by 2.9 ps), and line A's reference
feeds line B's ten cells as well, whose feedback devices draw current from
``vrefh`` and ``vrefl`` between pulses as well as during them, so a
reference that feeds only line A sits elsewhere and drifts less in a train
(4.7 against 6.7% at tt).

Fix: line B is drawn with the same cell (doc/layout.rst section 1), and the
deck holds both drawn lines with line A's reference feeding them as in the
converter. The edges at line A's input, the flip-flops' input and a cell's
input are measured at each corner by the line_a_loads deck on the
converter's own extracted line and given as corner parameters. The deck
then reads 1 to 2 ps under the converter's lsb deck (doc/layout.rst section
5); that deck also hangs its driver and load cells on the reference.

27 Loop deck's narrow pulse died in cell 1 at slow with line B drawn
=====================================================================

With line B drawn and extracted, the loop deck at slow stopped with "the
recirculated pulse left no pulse in line A" (clean-clone run of .ci/run on
commit 5e7653b). Its first guess for the minimum width plus 4 LSB reached
the loop at 136 ps, passed the gate a second time at 138 ps and died in
cell 1, whose minimum width at slow is about 500 ps. The deck retried a
wider pulse only when none passed the gate.

Fix: the deck also retries 4 LSB wider when the pulse that passed the gate
a second time dies in cell 1. At slow it then reads a loop delay of 20.64
ns and a minimum width of the cells of 504 ps (``signoff sim
signoff/trops.toml loop --corner slow``, 2026-12-25).

28 LSB over its limit at fast process and 100 C
===============================================

The lsb bench read 70.78 ps at ff, 1.7 V, 100 C and 68.63 ps at ff, 1.9 V,
100 C against the 60 ps limit, while the fast corner at -20 C read 32.99 ps
(``signoff sim signoff/trops.toml lsb --corner fast --at temp=100``, with
``--at vdd=1.7 --at vdda=1.7`` for the low end, commit 060d8a4). The
locked corners hold slow and fast at -20 C only, and no bench ran fast
transistors hot, so CI passed. The rows lsb_hot_low and lsb_hot_high now
run the bench at 100 C and both supply ends at tt, slow and fast.

At 1.9 V and fast process the cells' edges slow down with temperature,
because mobility falls, while at 1.7 V and slow process they speed up,
because the thresholds fall. The reference gave ``vrefh`` the same slope
at every process, so it could not hold both ends. In single pulses through
line A built from its extraction (hand runs), the Schmitt inverter's own
share of the shrink rose by 33 ps from -20 C to 100 C at ff and by 22 ps
at ss, while the share of the four slow stages fell by 3 ps at ff and by
38 ps at ss, so the shrink doubled at ff and fell by a quarter at ss. The
cell itself had to change.

Fix: MN1 is weak against MNF (W 4.2 L 0.3 instead of W 5 L 0.15), so that
the high trip is set by the ratio of two NMOS currents and follows the edge
rate less, and MN2 is lvt, so that ``vrefh`` sits about 0.14 V higher for
the same trip. In the same hand runs a narrower MN1 at L 0.15 flattened
the shrink as well, but moved it by 19% for a 0.25 um change of width. The weaker MN1 needs a lower
``vrefh``, which the follower MO1 (now a regular NMOS, W 50 L 4) and a
longer RA (L 100) give. A longer RA also let the start-up device MS5
conduct at 100 C and clamp ``vg``, so MS5 is L 4. ``vrefl`` is taken from
a diode-connected lvt NMOS in weak inversion (MO2, about 3 uA) instead of
an lvt PMOS. The PMOS diode put the shrink at 62.8 ps at skew_slow and
41.9 ps at skew_fast in the same hand runs, because ``vrefl`` then rose
where the PMOS devices are fast. The NMOS diode follows the NMOS corner like
``vrefh`` and rises with temperature.

With ``vrefh`` near 0.3 to 0.6 V the regulator's lvt NMOS input pair had no
headroom at 1.7 V: its tail sat within 3 mV of ``vss``, the reference took
2.1 and 2.6 us after the ramp to start at slow and skew_slow, against the
2 us row, and ``vrefh`` sat up to 48 mV above its target at fs, 1.7 V,
100 C (review of section 4 of doc/design_review.rst). The regulator now has
a regular PMOS input pair with an NMOS mirror and a 12 uA tail from ``pg``.
At 1.7 V the tail keeps only about 0.1 V across it and runs in its linear
region, but the regulator holds ``vrefh`` 2.5 to 5.0 mV under its target
at every corner and crossing, drops 7 mV and settles without ringing after
a 20 uA load step (hand runs of the reference with twenty idle cells), and
starts within 0.03 to 0.20 us after the ramp (``signoff sim
signoff/trops.toml ref_startup``).

Lines A and B were drawn and extracted again. The lsb bench then reads
43.34 to 47.54 ps at tt, slow and fast, 46.49 ps at skew_fast and 48.33 ps
at skew_slow, 38.48 to 45.59 ps at 100 C and 1.7 V and 44.54 to 47.96 ps at
100 C and 1.9 V (``signoff sim signoff/trops.toml lsb --corner
tt,slow,fast`` and ``--corner skew_fast,skew_slow``, 2026-12-26).

29 A converter row failed in CI without its name in the output kept
===================================================================

The project's CI of commit c4cbeee ended with SIGNOFF FAIL on the spec
check after 87 minutes, and the part of its output that was kept names no
row. Runs of the same commit on this machine met every row that is not
pending: the benches of an interrupted clean-clone ``.ci/run`` (lsb at its
eleven points, lsb_temp, lsb_supply, ref_startup, flop_reset, loop,
mismatch and convert at every corner of their rows), and ``signoff sim``
of transfer at tt and supply_noise at the five corners. The clean-clone
``.ci/run`` of commit 67e7787, whose decks of the converter are those of
c4cbeee, then failed on function_corners here: the convert deck at fast
found no operating point (gmin stepping, source stepping and the
transient fallback all failed), where the run before had found one through
the fallback.

The cause is the operating point. The lsb, lsb_temp,
lsb_supply, mismatch and convert decks reach theirs at some corners or
samples only
through ngspice's transient fallback, after gmin and source stepping fail.
In hand runs of the lsb deck's operating point at fast, raising the
iteration limits (``itl1`` and ``itl6`` 1000) or the gmin and source steps
(100 each) made that fallback fail with a singular matrix, so a small
numerical difference between hosts can decide it. The CI of commit c10b472
failed on decks that found no operating point (design failure 24).

Fix, for the decks on the line fixture (lsb, lsb_temp and lsb_supply): the
fallback ramps every source up over 2 us and settles by 10 us, as at
power-up (``optran 1 1 1 100n 10u 2u``). It converged in all eight hand
runs: tt, slow, skew_fast, skew_slow and fast at 100 C and 1.7 V with the
deck's settings, and fast with them and with each of the two changes. The
convert deck and the frames of the command benches (transfer, supply_noise
and the others that write their decks with benches/conversion.py) take a
finer fallback, a transient of 2 us in steps of at most 10 ns (``optran 1
1 1 10n 2u 0``). The convert deck of that CI run at fast, cut to 1 ns, fails
as in CI with its own settings and converges with this fallback, also with
the iteration limits or the gmin and source steps raised as above; with
the 2 us ramp of the line decks it still failed. At tt and slow it
converges by gmin stepping, as before. The loop and mismatch decks keep
their settings: hand runs of their operating point outside the decks did
not converge where the decks themselves do, so no change to them could be
judged there. The guesses
``.nodeset`` sets on ``vrefh`` and ``vrefl`` (0.43 and 0.68 of ``vdda``)
were set for an earlier reference. The present one gives ``vrefh`` at 0.23
of ``vdda`` at tt and 100 C and 0.32 at fast and -20 C, and ``vrefl`` near
0.70. They stay, because a change of them can flip
the search as the iteration limits did.
