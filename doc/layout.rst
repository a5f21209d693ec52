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
MN1             0.15         1 x 5             5
MN2             0.15         1 x 6             6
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

The reference is 72.0 x 51.3 um: three NMOS rows and one PMOS row of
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
RA, RP              six 12.1 um and two 12.35 um segments alternated as
                    D A A P A A P A A D in one array, dummy strips at the ends
MAH1, MAH2          interdigitated ABBA, as are MAL1 and MAL2, the loads
                    MAH3, MAH4 and MAL3, MAL4, and the mirror MP1, MP2
==================  ==========================================================

With its layout the reference gives ``vrefh`` and ``vrefl`` within 8.3 mV
of the schematic's at tt, slow, fast and skew_slow (hand runs of the
reference and line A at rest, 20 us).

4 Checks
========

DRC has no error in the kit's KLayout deck and in Magic's full rules, and
LVS matches 235 devices and 14 ports of line A against
spice/trops_line_a.spice with its cells and reference, and line B against
spice/trops_line_b.spice (``signoff run signoff/trops_line_a.toml --only
drc,lvs,pex``, 2026-12-25). Magic's contact types draw no cut where the box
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

The first table below gives the LSB of the extracted line A at each corner
in the converter's lsb deck, beside line B's shrink in the same run, when
line B was still the schematic with the extracted cell-to-cell load as its
estimate, and their margins to 28 and 60 ps.

==========  ==================  ============  ==================  ============
Corner      Line A drawn (ps)   Margin (ps)   Line B schematic    Margin (ps)
==========  ==================  ============  ==================  ============
tt          47.36               12.64         47.86               12.14
slow        48.86               11.14         55.43               4.57
fast        32.80               4.80          33.15               5.15
skew_fast   38.86               10.86         43.00               15.00
skew_slow   54.93               5.07          55.52               4.48
==========  ==================  ============  ==================  ============

These figures come from ``signoff sim signoff/trops_line_a.toml lsb --corner
tt,slow,fast,skew_fast,skew_slow`` on the cell of section 2, when that
configuration still ran the converter's lsb deck, and the clean-clone CI of
commit c10b472 read them within 0.01 ps in signoff/trops_line_a.toml and
within 0.1 ps in signoff/trops.toml. The first drawn line read 61.5 ps at tt
(design failure 21), and the line with narrow fingers 69.1 ps at skew_slow
and 47.0 ps at fast, where line B read 29.5 ps (design failure 22).

With line B drawn too, the analog configuration runs its own deck of the
two drawn lines (section 4). The second table gives its figures, with both
margins as the deck prints them (``lsb_margin_ps`` and
``line_b_margin_ps``), from ``signoff sim signoff/trops_line_a.toml lsb`` at
each corner on commit 5e7653b.

==========  ==================  ============  ==================  ============
Corner      Line A drawn (ps)   Margin (ps)   Line B drawn (ps)   Margin (ps)
==========  ==================  ============  ==================  ============
tt          46.15               13.85         47.18               12.82
slow        46.69               13.31         49.14               10.86
fast        31.89               3.89          32.93               4.93
skew_fast   38.04               10.04         38.82               10.82
skew_slow   52.82               7.18          55.42               4.58
==========  ==================  ============  ==================  ============

The converter's lsb deck with both lines drawn read 47.44 ps for line A and
48.64 ps for line B at tt, and 49.34 and 49.11 ps at slow (``signoff sim
signoff/trops.toml lsb`` on the same commit). The drawn deck thus reads
line A 1.3 ps low at tt and 2.7 ps low at slow: the converter's lsb deck
also hangs its driver and load cells on the reference, and the source's
linear edges stand for a cell's. Line B's 55.43 ps at slow came from its
schematic: drawn, it reads 49.1 ps in both decks. The drawn deck passes its
record at tt: 46.146 ps at 5 ps against 46.166 ps at 2.5 ps (``--at
step_limit=2.5e-12``, same commit). At tt it ran in 4 minutes of wall time
on a machine whose 8 cores were shared with other runs; its CPU time has not
been measured alone.
