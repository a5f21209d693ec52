==========================================
Threshold tempcos and the Schmitt ratios
==========================================

1 Measured tempcos
==================

The shrink of the modified Schmitt inverter follows its two switching
thresholds, and those follow the threshold voltages of its devices. The
vt_tempco bench measures the constant-current threshold (100 nA per square,
diode-connected) of the four devices that set the thresholds, at their drawn
sizes, at -20 C and 100 C. The table below gives the slopes at typical from
``signoff sim signoff/trops.toml vt_tempco --corner tt``.

==========  ==========================  ==========  ===============
Device      Role                        W/L (um)    Slope (mV/K)
==========  ==========================  ==========  ===============
MN1         bottom NMOS, beta4          0.42/0.15   -0.80
MNF         NMOS feedback, beta6        1.5/0.15    -0.72
MP1         top PMOS, beta1             1/0.15      -2.23
MPF         PMOS feedback, beta5        0.42/0.15   -2.21
==========  ==========================  ==========  ===============

The PMOS slope is 2.79 times the NMOS slope at these sizes, not the factor
of 2 that the 0.35 um design assumed. The bench has no row of its own, so
``signoff run`` does not run it. ``signoff sim`` runs it at any corner.

2 Conventional Schmitt inverter
===============================

For the conventional Schmitt inverter, "Design of Time-to-Digital Converter
for Precision Control" (section III, equation 2) balances the two threshold
slopes when

    sqrt(b4/b6) / (1 + sqrt(b4/b6)) = k * sqrt(b1/b5) / (1 + sqrt(b1/b5))

with k the ratio of the PMOS to the NMOS threshold slope, which the paper
takes as 2. With k = 2.79 and b4/b6 = 0.28 as drawn, the balance asks for
b1/b5 = 0.020, a feedback PMOS fifty times stronger than the input PMOS.
The bench prints this figure as ``beta1_beta5_balanced``. Such a ratio cannot
be drawn at a sensible input capacitance, so, as in the paper, the feedback
devices return to two reference voltages instead of the rails.

3 Modified Schmitt inverter
===========================

With the feedback devices on ``vrefh`` and ``vrefl`` (the paper's equations 3
and 4), both thresholds depend on the same term VDD - Vtp - Vtn, so the ratio
k drops out of the balance to first order. The ratios are then chosen for
what they control:

* MN1 is weak against MNF (b4/b6 = 0.12, W 4.2 L 0.3 against W 18 L 0.15),
  so ``vrefh`` holds the bottom node while the input rises, and the high
  threshold, which sets most of the shrink, is set by the ratio of two NMOS
  currents. MN2 is lvt, which keeps ``vrefh`` above 0.3 V for that
  threshold.
* MPF is as wide as MNF (b1/b5 = 0.67), so ``vrefl`` holds the top node
  through the rising output edge.

The paper's analysis holds the rise and fall times constant over temperature.
On SKY130 they are not. At 1.9 V and fast process the edges slow with
temperature, and at 1.7 V and slow process they speed up, so a reference
slope alone cannot hold both (design failure 28). With MN1 weak the high
threshold follows the edges less. The reference gives ``vrefh`` a slope of
about -0.94 mV/K at tt, and ``vrefl``, the source of an lvt NMOS diode in
weak inversion, rises with temperature. The lsb_temp bench shows the result
(section 4).

4 Result
========

The table below gives the loaded LSB of line A against temperature at
typical process and supply, with both lines extracted, from
``signoff sim signoff/trops.toml lsb_temp --corner tt`` (2026-12-26), with
``vrefh`` and ``vrefl`` at each temperature.

===============  ==========  ==========  ==========  ==========  ==========
Temperature      -20 C       0 C         27 C        60 C        100 C
===============  ==========  ==========  ==========  ==========  ==========
LSB (ps)         46.44       47.23       47.54       47.36       46.77
vrefh (V)        0.534       0.517       0.493       0.461       0.421
vrefl (V)        1.222       1.236       1.254       1.276       1.302
===============  ==========  ==========  ==========  ==========  ==========

The largest deviation from 27 C is 2.32%, within the 6% limit of the
specification and the 3% stretch goal. The residual is a parabola, as the
paper also reports.
