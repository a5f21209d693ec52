* ------------------------------------------------------------------------------
* trops_line_a.spice  delay line A with its reference
* ------------------------------------------------------------------------------

.subckt trops_line_a in out d1 d2 d3 d4 d5 d6 d7 d8 vrefh vrefl vdda vss

* reference
xbias vrefh vrefl vdda vss trops_bias

* dummy cells, input held low, output and tap unloaded
xdummy_in  vss dummy_in_out  dummy_in_tap  vrefh vrefl vdda vss trops_cell
xdummy_out vss dummy_out_out dummy_out_tap vrefh vrefl vdda vss trops_cell

* cells 1 to 8
xc1 in a1  d1 vrefh vrefl vdda vss trops_cell
xc2 a1 a2  d2 vrefh vrefl vdda vss trops_cell
xc3 a2 a3  d3 vrefh vrefl vdda vss trops_cell
xc4 a3 a4  d4 vrefh vrefl vdda vss trops_cell
xc5 a4 a5  d5 vrefh vrefl vdda vss trops_cell
xc6 a5 a6  d6 vrefh vrefl vdda vss trops_cell
xc7 a6 a7  d7 vrefh vrefl vdda vss trops_cell
xc8 a7 out d8 vrefh vrefl vdda vss trops_cell

* estimated wire loads
* Cell to cell is one pitch of metal 1, about 10 um. The reference rails run
* the length of the row on metal 2.
cw_a1 a1 vss 1.5f
cw_a2 a2 vss 1.5f
cw_a3 a3 vss 1.5f
cw_a4 a4 vss 1.5f
cw_a5 a5 vss 1.5f
cw_a6 a6 vss 1.5f
cw_a7 a7 vss 1.5f
cw_vrefh vrefh vss 12f
cw_vrefl vrefl vss 12f

.ends trops_line_a
