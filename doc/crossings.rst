===========
Crossings
===========

Each block's shortest bench was run once at the corner crossings, where
process, supply, temperature and passives are paired otherwise than at the
corners of the limits. ``make crossings`` runs them through
benches/crossings.toml, which holds the crossings as its corners and judges
no row. The figures below were read from the run logs of that target on the
first-cut cell, gate and reference. The decks then still had the 10 ps limit
of section 1 of doc/step_record.rst, which reads the LSB at fast about
0.3 ps low and the gate change at tt up to 0.9 ps off.

The crossings are given in the table below.

==================  =======  ======  ===========  ========
Crossing            Process  Supply  Temperature  Passives
==================  =======  ======  ===========  ========
slow_cold           ss       1.7 V   -20 C        high
fast_hot_low        ff       1.7 V   100 C        low
slow_passives_low   ss       1.7 V   -20 C        low
fast_passives_high  ff       1.9 V   -20 C        high
sf_hot              sf       1.7 V   100 C        typical
fs_hot              fs       1.7 V   100 C        typical
==================  =======  ======  ===========  ========

slow_cold is the slow corner of the limits, and is kept so that the table is
whole. The results follow.

==================  ==========  ===========  ==========  ===========  ======  ==========  ==========
Crossing            LSB (ps)    Load drift   Loop delay  Gate change  Flops   Start-up    ``vrefh``
                                (%)          (ns)        (ps)         wrong   (us)        (V)
==================  ==========  ===========  ==========  ===========  ======  ==========  ==========
slow_cold           75.1 (m)    -0.06        21.15       -3.17 (m)    0       1.29        0.796
fast_hot_low        32.8        +0.06        15.40       +2.25 (m)    0       0.68        0.664
slow_passives_low   74.9 (m)    +0.04        21.15       -3.20 (m)    0       0.40        0.792
fast_passives_high  29.5        -0.02        12.12       +2.52 (m)    0       1.14        0.932
sf_hot              25.3 (m)    -0.07        17.91       +2.15 (m)    0       0.93        0.668
fs_hot              84.9 (m)    -0.04        19.17       -2.80 (m)    0       0.98        0.662
Limit               28 to 60    within 0.5   at least 11 within 2     0       at most 2   --
==================  ==========  ===========  ==========  ===========  ======  ==========  ==========

An (m) marks a miss. Every block works at every crossing: the gate
injects, blocks a second pulse, sets and clears ``ovr`` and ``busy``, the
flip-flops give no wrong state under a reset edge, and the reference starts.

The loop deck first failed at sf_hot. Its pulse at the minimum width plus
4 LSB is 0.3 ns plus five LSB, which at sf_hot's 25 ps LSB is under the
cells' 300 ps minimum width there (lsb deck), so the pulse died before it
passed the gate a second time. The deck then ran on without end, because it
ended its error branches with ``stop``, which in ngspice's control language
sets a breakpoint and does not end the script. Both error branches now end
with ``quit 1``, and a pulse that does not pass the gate a second time is
retried 4 LSB wider, at most four times. A check on the loop's peak voltage
alone was not enough, because a 67 ps runt reached the loop and then died in
the gate. The sf_hot figures of the loop deck above come from the mended
deck (``signoff sim benches/crossings.toml loop --corner sf_hot``, 5 ps
limit), whose second try passed. The misses are the ones that the
corners already show. The LSB follows process speed and skew while the
reference does not, so it leaves 28 to 60 ps at both slow crossings and at
both skewed hot crossings. The gate's width change is over 2 ps wherever the
edges are fast or slow. Both stand in signoff/pending with the LSB row and
the corners work, and none of the crossings has become a row yet.
