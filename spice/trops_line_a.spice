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

.ends trops_line_a
