* ------------------------------------------------------------------------------
* drawn_fixture.spice  the drawn lines A and B alone, with their surroundings' equivalents
* ------------------------------------------------------------------------------
* The analog configuration signs off what is drawn, so this fixture holds no
* undrawn kit device: lines A and B, with line A's reference feeding both
* rows as in the converter. Each block round them stands here as its
* equivalent at the corner, measured by the line_a_loads deck and given as
* corner parameters in the configuration:
*   c_tap_ff  a flip-flop's input with its tap wire, on each tap
*   c_out_ff  a cell input with 1.5 fF of wire, on line B's output, where the
*             converter's lsb deck has a load cell
*   t_rise_ps, t_fall_ps  the edges at line A's input, where a cell's output
*             stage drives it as the gate's copy of that stage does
* What this leaves out: the cell input's capacitance changing within an
* edge, and the driver and load cells that the converter's lsb deck also
* hangs on the reference. The converter's own lsb deck keeps the real blocks
* round the same extracted lines.

.include ../spice/trops_line_a.spice
.include ../spice/trops_line_b.spice

.param width=4n period=12n start=5n
.param c_tap_ff=6.82 c_out_ff=44.78 t_rise_ps=121.6 t_fall_ps=86.2

* package, one ground for every supply, and the 21.6 pF of the converter's
* vdda decoupling (trops_decap's twelve MIM squares at about 2 fF/um2)
vvdda vdda_pin 0 {vdda}
rvdda vdda_pin vdda_pkg 0.5
lvdda vdda_pkg vdda 1n
rvss  vss vss_pkg 0.5
lvss  vss_pkg 0 1n
cdecap vdda vss 21.6p

* pulse train with the measured edges, 10 to 90% over 0.8 of the source's
* linear edge, through 100 ohm, whose 4.5 ps with the cell input's 45 fF adds
* little to it
vsource source 0 pulse(0 {vdda} {start} {t_rise_ps*1.25e-12} {t_fall_ps*1.25e-12}
+                      {width-t_rise_ps*1.25e-12} {period})
rsource source line_in 100

* both lines with their loads
xla line_in la_out d1 d2 d3 d4 d5 d6 d7 d8 vrefh vrefl vdda vss trops_line_a
xlb la_out lb_out d9 d10 d11 d12 d13 d14 d15 d16 vrefh vrefl vdda vss trops_line_b
ctap1  d1  vss {c_tap_ff*1e-15}
ctap2  d2  vss {c_tap_ff*1e-15}
ctap3  d3  vss {c_tap_ff*1e-15}
ctap4  d4  vss {c_tap_ff*1e-15}
ctap5  d5  vss {c_tap_ff*1e-15}
ctap6  d6  vss {c_tap_ff*1e-15}
ctap7  d7  vss {c_tap_ff*1e-15}
ctap8  d8  vss {c_tap_ff*1e-15}
ctap9  d9  vss {c_tap_ff*1e-15}
ctap10 d10 vss {c_tap_ff*1e-15}
ctap11 d11 vss {c_tap_ff*1e-15}
ctap12 d12 vss {c_tap_ff*1e-15}
ctap13 d13 vss {c_tap_ff*1e-15}
ctap14 d14 vss {c_tap_ff*1e-15}
ctap15 d15 vss {c_tap_ff*1e-15}
ctap16 d16 vss {c_tap_ff*1e-15}
cw_mid la_out vss 1.5f
cout   lb_out vss {c_out_ff*1e-15}

* As in the converter's fixtures, the same guesses start the operating-point
* search of the extracted line (0.43 and 0.68 of vdda, set for an earlier
* reference; design failure 29).
.nodeset v(vrefh)={0.43*vdda} v(vrefl)={0.68*vdda}
