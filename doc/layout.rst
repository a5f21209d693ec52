=====================================
Lines A and B as drawn
=====================================

Line A with its reference, and line B, are drawn in Magic by
layout/trops_line_a.tcl, which places the kit's generated devices and wires
them, and extracted by layout/extract.tcl. ``make layout`` runs both and
leaves build/layout/trops_line_a.gds, trops_line_b.gds and their extracted
netlists trops_line_a.spice and trops_line_b.spice in build/layout. None of
them is committed. Line A is 353.2 x 119.3 um (42 121 um2) and line B
264.0 x 28.5 um (7 524 um2). Every deck that simulates a line, in both
sign-off configurations, simulates its extraction in place of
spice/trops_line_a.spice or trops_line_b.spice, whose estimated wire loads
were removed. The two lines are drawn as separate blocks; the core that
joins them, the gate and the flip-flops are not drawn.

``make picture`` draws the GDS of line A into doc/trops_line_a.png with
KLayout's Python module and the kit's layer colours (layout/picture.py);
CI does not run it. The picture below shows the reference at the left, the
row of ten cells to its right and the two decoupling strips under them.

.. image:: trops_line_a.png
   :width: 100%

1 Floor plan
============

The reference sits at the input end. Ten copies of the delay cell follow it
in one row at a pitch of 26.4 um and one orientation, a dummy at each end
and cells 1 to 8 between them, so that every active cell has a cell on
either side. Four metal3 tracks between the reference and the first dummy
join the reference's pads to the row's rails. The two decoupling strips of
eleven 30 um MIM squares each (``vrefh`` and ``vrefl`` to ``vdda``) lie
under the reference and the row, and join the rails at the output end, so
that the reference and the MIMs feed the rails from opposite ends.

The table below lists the nets of the row.

==============  =============================================================
Net             Drawn as
==============  =============================================================
in, out         metal2 pads of cells 1 and 8, rising on metal4 to the top
a1 to a7        one straight metal2 jumper from a cell's output to the next
                cell's input, labelled with the schematic's name
d1 to d8        metal2 taps, each carried 4 um straight up to the top edge of
                the row, so that the eight tap wires are equal
vrefh, vrefl    metal2 rails through every cell, with metal3 straps over the
                row tied down in the middle of each cell
vdda, vss       metal1 rails through every cell, ``vdda`` with a metal3 strap
dummy inputs    strapped down to the ``vss`` rail; outputs and taps open
==============  =============================================================

Line B is the same row at the same pitch and orientation, with jumpers b9 to
b15 and taps d9 to d16, the same straps, and no reference or decoupling of
its own: its four rails are ports at its input end, where they meet line
A's output end and carry line A's ``vrefh`` and ``vrefl``. The drawn line B
gives 6.81 fF on each cell-to-cell net, where its schematic carried an
estimate of 7.0 fF, and 81 and 94 fF on ``vrefh`` and ``vrefl`` against
12 fF each (build/layout/trops_line_b.spice of make layout).

2 Delay cell
============

The kit's models are binned on the width of one finger, and the circuit was
sized on single devices, so each device is drawn with fingers that fall in
the bin of its schematic device (design failure 22). The cell is 26.4 x
24.5 um, the pfets on one row over the nfets, with the gate contacts and
the drain buses in the gap between the rows. The table below lists its
devices.

==============  ===========  ================  =================
Device          L (um)       Fingers x W (um)  Schematic W (um)
==============  ===========  ================  =================
MP1, MP2        0.15         1 x 12            12
MPF             0.15         2 x 9             18
MN1             0.3          1 x 4.2           4.2
MN2 (lvt)       0.15         1 x 6             6
MNF             0.15         2 x 9             18
MPA to MPD      0.5          2 x 10            20
MNA to MND      0.5          1 x 6.7           6.7
MPO, MNO        0.15         1 x 4.3, 1 x 2.1  4.3, 2.1
MPT, MNT        0.15         1 x 0.84, 0.42    0.84, 0.42
==============  ===========  ================  =================

The output inverter was 4 / 2 um on the schematic. It drives the 7.0 fF that
the extraction gives each cell-to-cell net, where the schematic carried an
estimate of 1.5 fF, and it was resized with the extracted line (section 5).
Line B is drawn with the same cell (section 1).

3 Reference
===========

The reference is 84.2 x 51.3 um: three NMOS rows and one PMOS row of
generated devices, each in its own guard ring, with metal2 tracks over the
fingers to metal1 bus lines on its east side. ``XCG``, ``XCOH`` and
``XCOL`` sit over the transistors. Only ``vss`` taps the substrate.

The ratioed devices that set ``vrefh`` and ``vrefl`` are split and
interleaved as listed below.

==================  ==========================================================
Devices             Arrangement
==================  ==========================================================
MT1, MT2 (1 : 8)    nine W 10 fingers in one row, four of MT2, MT1, four of
                    MT2, with a shorted dummy at each end
MA                  two W 8.5 halves at the two ends of that row, centred on
                    MT1
RA, RP              eight 12.5 um and two 12.35 um segments alternated as
                    D A A P A A A A P A A D in one array, dummy strips at
                    the ends
MAH1, MAH2          interdigitated ABBA, as are MAL1 and MAL2, the loads
                    MAH3, MAH4 and MAL3, MAL4, and the mirror MP1, MP2
==================  ==========================================================

With its layout the reference gives ``vrefh`` and ``vrefl`` within 3.2 mV
of the schematic's at tt, slow, fast, skew_fast and skew_slow (hand runs
of line A's extraction and of the schematic reference with idle cells, at
rest).

4 Checks
========

DRC has no error in the kit's KLayout deck and in Magic's full rules, and
LVS matches 229 devices and 14 ports of line A against
spice/trops_line_a.spice with its cells and reference, and line B against
spice/trops_line_b.spice (``signoff run signoff/trops_line_a.toml --only
drc,lvs``, 2026-12-26). Magic's contact types draw no cut where the box
is under the contact's minimum size, so a 0.28 um via2 and via3 left the
input and output open with DRC clean; LVS found it and the vias are 0.4 um.
The planted fault open_jumper stops the rows' jumper loop one cell early and
must fail LVS.

The configuration of the drawn lines, signoff/trops_line_a.toml, holds the
lsb row alone at the five corners. Its deck, benches/lsb_drawn.sp, holds
nothing but the two extracted lines, with line A's reference feeding both
rows as in the converter, so that the row is judged on what is drawn
(design failure 26). The blocks round them stand as their equivalents at
each corner: a source with the edges that a cell's output stage gives line
A's input, a flip-flop's input on each tap and a cell's input on line B's
output, all measured by the line_a_loads deck on the converter's extracted
line and typed into the corners of the configuration. The converter's own
configuration simulates the same extractions with the real blocks round
them in every deck that holds a line.

5 Extraction
============

layout/extract.tcl reads the GDS in a fresh Magic, extracts capacitance
only, and merges the fingers of each device into one instance that keeps
``nf``. ngspice bins on W/nf (an nfet of W 10 nf 2 carries the current of
two W 5 devices within 0.1%, where one W 10 device differs by 0.8%), and the
kit's mismatch scales with the total width, so the merged device simulates
as its fingers do. The merge was checked against sign-off's own extraction
of every finger on the earlier cell: 48.57 against 49.20 ps at tt and 47.46
against 46.96 ps at fast. The lsb deck takes 6.8 CPU minutes a corner with
the merged fingers, against 19 with every finger and 6.4 on the schematic.
Extracting in the drawing session itself lost the two resistors, whose
generated cells then carried no device, which is why the extraction runs
in a second Magic.

The table below gives the drawn lines' own deck at each corner, with both
margins as the deck prints them (``lsb_margin_ps`` and
``line_b_margin_ps``), from ``signoff sim signoff/trops_line_a.toml lsb
--corner tt,slow,fast,skew_fast,skew_slow`` (2026-12-26), beside line A in
the converter's lsb deck (``signoff sim signoff/trops.toml lsb``, same
day).

==========  ==================  ============  ==================  ============  ===============
Corner      Line A drawn (ps)   Margin (ps)   Line B drawn (ps)   Margin (ps)   Converter's deck
==========  ==================  ============  ==================  ============  ===============
tt          46.79               13.21         48.07               11.93         47.54
slow        42.26               14.26         44.04               15.96         43.34
fast        45.27               14.73         46.47               13.53         46.07
skew_fast   45.79               14.21         46.57               13.43         46.49
skew_slow   47.19               12.81         48.89               11.11         48.33
==========  ==================  ============  ==================  ============  ===============

The drawn deck reads line A 0.7 to 1.1 ps under the converter's lsb deck,
which also hangs its driver and load cells on the reference and drives line
A from a cell's output stage where the drawn deck has a source with linear
edges. The drawn deck keeps its figure at half the step limit: 46.791 ps at
5 ps and 46.792 ps at 2.5 ps at tt (``--at step_limit=2.5e-12``, same
day).
