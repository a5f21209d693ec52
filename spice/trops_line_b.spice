* ------------------------------------------------------------------------------
* trops_line_b.spice  delay line B
* ------------------------------------------------------------------------------
* Line B is drawn beside line A (layout/trops_line_a.tcl), and the decks
* simulate its extraction. This is the schematic that LVS compares it with,
* so it carries no estimated wire loads.

.subckt trops_line_b in out d9 d10 d11 d12 d13 d14 d15 d16 vrefh vrefl vdda vss

* dummy cells, input held low, output and tap unloaded
xdummy_in  vss dummy_in_out  dummy_in_tap  vrefh vrefl vdda vss trops_cell
xdummy_out vss dummy_out_out dummy_out_tap vrefh vrefl vdda vss trops_cell

* cells 9 to 16
xc9  in  b9  d9  vrefh vrefl vdda vss trops_cell
xc10 b9  b10 d10 vrefh vrefl vdda vss trops_cell
xc11 b10 b11 d11 vrefh vrefl vdda vss trops_cell
xc12 b11 b12 d12 vrefh vrefl vdda vss trops_cell
xc13 b12 b13 d13 vrefh vrefl vdda vss trops_cell
xc14 b13 b14 d14 vrefh vrefl vdda vss trops_cell
xc15 b14 b15 d15 vrefh vrefl vdda vss trops_cell
xc16 b15 out d16 vrefh vrefl vdda vss trops_cell

.ends trops_line_b
