* ------------------------------------------------------------------------------
* trops_core.spice  converter core: gate, lines, flip-flops
* ------------------------------------------------------------------------------

.include trops_line_a.spice
.include trops_line_b.spice
.include trops_flops.spice
.include trops_decap.spice

.subckt trops_core pulse_in arm clear q8 q7 q6 q5 q4 q3 q2 q1 busy ovr vdda vdd vss

* input gate
xgate pulse_in loop arm clear gate_out busy ovr vdda vdd vss trops_gate

* lines A and B
xla gate_out line_mid d1 d2 d3 d4 d5 d6 d7 d8 vrefh vrefl vdda vss trops_line_a
xlb line_mid loop d9 d10 d11 d12 d13 d14 d15 d16 vrefh vrefl vdda vss trops_line_b

* Johnson flip-flops
xflops d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 clear
+      q8 q7 q6 q5 q4 q3 q2 q1 vdd vss trops_flops

* vdda decoupling
xdecap vdda vss trops_decap

* estimated wire loads
* Line B is folded back beside line A, so the loop return and the line
* boundary are one cell pitch long. The taps run about 40 um to the flip-flops.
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

.ends trops_core
