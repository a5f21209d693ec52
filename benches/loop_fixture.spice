* ------------------------------------------------------------------------------
* loop_fixture.spice  gate and both lines closed into the loop
* ------------------------------------------------------------------------------

.include ../spice/trops_line_a.spice
.include ../spice/trops_line_b.spice
.include ../spice/trops_flops.spice
.include ../spice/trops_decap.spice

.param width=2n start=23n edge=100p
.param gap=200n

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

* clear for 20 ns, then arm
vclear clear_source 0 pwl(0 {vdd} 20n {vdd} {20n+edge} 0)
xclear clear_source vss vss vdd vdd clear sky130_fd_sc_hd__buf_1
varm arm_source 0 pwl(0 0 21n 0 {21n+edge} {vdd})
xarm arm_source vss vss vdd vdd arm sky130_fd_sc_hd__buf_1

* measured pulse, and a later one that the gate must block
vpulse source 0 pwl(0 0 {start} 0 {start+edge} {vdd} {start+width} {vdd} {start+width+edge} 0
+                   {start+width+gap} 0 {start+width+gap+edge} {vdd}
+                   {start+width+gap+1n} {vdd} {start+width+gap+1n+edge} 0)
xdriver source vss vss vdd vdd pulse_in sky130_fd_sc_hd__buf_2

* gate, lines and flip-flops
xgate pulse_in loop arm clear gate_out busy ovr vdda vdd vss trops_gate
xla gate_out line_mid d1 d2 d3 d4 d5 d6 d7 d8 vrefh vrefl vdda vss trops_line_a
xlb line_mid loop d9 d10 d11 d12 d13 d14 d15 d16 vrefh vrefl vdda vss trops_line_b
xflops d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 clear
+      q8 q7 q6 q5 q4 q3 q2 q1 vdd vss trops_flops

* estimated wire loads, as in the core
cw_gate_out gate_out vss 1.5f
cw_line_mid line_mid vss 1.5f
cw_loop     loop     vss 1.5f
cw_d1  d1  vss 4f
cw_d2  d2  vss 4f
cw_d3  d3  vss 4f
cw_d4  d4  vss 4f
cw_d5  d5  vss 4f
cw_d6  d6  vss 4f
cw_d7  d7  vss 4f
cw_d8  d8  vss 4f
cw_d9  d9  vss 4f
cw_d10 d10 vss 4f
cw_d11 d11 vss 4f
cw_d12 d12 vss 4f
cw_d13 d13 vss 4f
cw_d14 d14 vss 4f
cw_d15 d15 vss 4f
cw_d16 d16 vss 4f
cw_busy     busy     vss 2f
cw_ovr      ovr      vss 2f

* The self-biased reference leaves the operating point ill-conditioned once
* line A is extracted, and at fast the loop and convert decks found none.
* These guesses, 0.43 and 0.68 of vdda, were set near the outputs of an
* earlier reference; the present one gives vrefh at 0.23 of vdda at tt and
* 100 C and 0.32 at fast and -20 C, and vrefl near 0.70. They only start the
* search. They stay as they are, because the search is so ill-conditioned at
* fast that a change of iteration limits alone flips its outcome (design
* failure 29).
.nodeset v(vrefh)={0.43*vdda} v(vrefl)={0.68*vdda}
