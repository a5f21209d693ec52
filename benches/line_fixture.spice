* ------------------------------------------------------------------------------
* line_fixture.spice  lines A and B under a pulse train
* ------------------------------------------------------------------------------

.include ../spice/trops_line_a.spice
.include ../spice/trops_line_b.spice
.include ../spice/trops_flops.spice
.include ../spice/trops_decap.spice

.param width=4n period=12n edge=100p start=5n

* package, one ground for every supply
vvdda vdda_pin 0 {vdda}
rvdda vdda_pin vdda_pkg 0.5
lvdda vdda_pkg vdda 1n
vvdd  vdd_pin  0 {vdd}
rvdd  vdd_pin  vdd_pkg 0.5
lvdd  vdd_pkg  vdd 1n
rvss  vss vss_pkg 0.5
lvss  vss_pkg 0 1n
xdecap vdda vss trops_decap

* pulse train through the input buffer and a driver cell
* Cell 1 sees the edges of a cell, as it does behind the gate's copy of the
* cell's output stage in the loop.
vsource source 0 pulse(0 {vdd} {start} {edge} {edge} {width-edge} {period})
xbuffer source vss vss vdd vdd drive_in sky130_fd_sc_hd__buf_2
xdriver drive_in line_in drive_tap vrefh vrefl vdda vss trops_cell

* lines, the flip-flops on the taps and one cell input as the gate's load
xla line_in la_out d1 d2 d3 d4 d5 d6 d7 d8 vrefh vrefl vdda vss trops_line_a
xlb la_out lb_out d9 d10 d11 d12 d13 d14 d15 d16 vrefh vrefl vdda vss trops_line_b
xflops d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 clear
+      q8 q7 q6 q5 q4 q3 q2 q1 vdd vss trops_flops
xload lb_out load_out load_tap vrefh vrefl vdda vss trops_cell

* flip-flop clear held low through the logic's buffer
vclear clear_source 0 0
xclear clear_source vss vss vdd vdd clear sky130_fd_sc_hd__buf_1

* The self-biased reference leaves the operating point ill-conditioned once
* line A is extracted, and at fast the loop and convert decks found none.
* These guesses, 0.43 and 0.68 of vdda, were set near the outputs of an
* earlier reference; the present one gives vrefh at 0.23 of vdda at tt and
* 100 C and 0.32 at fast and -20 C, and vrefl near 0.70. They only start the
* search. They stay as they are, because the search is so ill-conditioned at
* fast that a change of iteration limits alone flips its outcome (design
* failure 29).
.nodeset v(vrefh)={0.43*vdda} v(vrefl)={0.68*vdda}
