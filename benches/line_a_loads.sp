TROPS line_a_loads: what line A drives and what drives it in the converter

* ------------------------------------------------------------------------------
* line_a_loads.sp  charge-equivalent loads and input edges of line A
* ------------------------------------------------------------------------------
* The drawn lines' own lsb deck (lsb_drawn.sp) holds nothing but lines A and
* B, so that the analog configuration simulates only what is drawn. It
* stands the blocks round them by their equivalents at each corner, which
* this deck measures with line A as the converter configuration gives it
* (extracted) and the blocks round it as schematics:
*   c_tap   a flip-flop's set input on a tap, with the tap wire's 4 fF
*   c_out   a cell's input with 1.5 fF of wire, as on line A's output
*   t_rise, t_fall  the 10 to 90% edges at line A's input, where a cell's
*           output stage drives it as the gate's copy of that stage does
* A capacitance is the charge that the pin takes over a full edge over the
* supply, the mean of the rising and the falling edge. No row uses the
* figures; they are typed into the corners of the analog configuration.

.param vdd=1.8 vdda=1.8
.param step_limit=2p
.csparam step_limit={step_limit}
.include ../spice/trops_line_a.spice

vvdda vdda 0 {vdda}
vvdd  vdd  0 {vdd}

* the driver cell on line A's input, as in the converter's lsb deck
vsource source 0 pulse(0 {vdd} 2n 100p 100p 3n 20n)
xbuffer source 0 0 vdd vdd drive_in sky130_fd_sc_hd__buf_2
xdriver drive_in line_in drive_tap vrefh vrefl vdda 0 trops_cell
cw_in line_in 0 1.5f

* line A, with ammeters in front of a cell on its output and a flip-flop's
* set input on its first tap; the other taps carry about the same
xla line_in la_out d1 d2 d3 d4 d5 d6 d7 d8 vrefh vrefl vdda 0 trops_line_a
vsense_out la_out cell_in 0
vsense_tap d1 flop_set 0
cw_out cell_in 0 1.5f
cw_tap flop_set 0 4f
xcell cell_in cell_out cell_tap vrefh vrefl vdda 0 trops_cell
xflop flop_set 0 0 q vdd 0 trops_flop
cw_q q 0 2f
ctap2 d2 0 7f
ctap3 d3 0 7f
ctap4 d4 0 7f
ctap5 d5 0 7f
ctap6 d6 0 7f
ctap7 d7 0 7f
ctap8 d8 0 7f

.nodeset v(vrefh)={0.43*vdda} v(vrefl)={0.68*vdda}

.control
set num_threads=1
tran 1p 24n 0 $&step_limit
let top = v(vdda)[length(v(vdda)) - 1]
let lo = 0.1*top
let hi = 0.9*top
let q_out = integ(i(vsense_out))
let q_tap = integ(i(vsense_tap))
let q_out_up = -1
let q_out_down = -1
let q_tap_up = -1
let q_tap_down = -1
let r10 = -1
let r90 = -1
let f90 = -1
let f10 = -1
let out_rise = -1
let out_fall = -1
let tap_rise = -1
let tap_fall = -1
meas tran r10 when v(line_in)=lo rise=1
meas tran r90 when v(line_in)=hi rise=1
meas tran f90 when v(line_in)=hi fall=1
meas tran f10 when v(line_in)=lo fall=1
meas tran out_rise when v(la_out)=hi rise=1
meas tran out_fall when v(la_out)=lo fall=1
meas tran tap_rise when v(d1)=hi rise=1
meas tran tap_fall when v(d1)=lo fall=1
if r10 < 0 or r90 < 0 or f90 < 0 or f10 < 0 or out_rise < 0 or out_fall < 0 or tap_rise < 0 or tap_fall < 0
  echo "Error: a measure of the edges failed"
  quit 1
end
* Charges are read 1 ns after each pin's edges have settled: q_up after
* the rising edge, q_down after the falling one.
let t_up = out_rise + 1n
let t_down = out_fall + 1n
meas tran q_out_up   find q_out at=t_up
meas tran q_out_down find q_out at=t_down
let t_up = tap_rise + 1n
let t_down = tap_fall + 1n
meas tran q_tap_up   find q_tap at=t_up
meas tran q_tap_down find q_tap at=t_down
if q_out_up < 0 or q_tap_up < 0
  echo "Error: a measure of the charges failed"
  quit 1
end
* The pin takes q_up on the rising edge and gives back q_up - q_down on the
* falling one.
let c_out_ff = (q_out_up + (q_out_up - q_out_down))/2/top*1e15
let c_tap_ff = (q_tap_up + (q_tap_up - q_tap_down))/2/v(vdd)[0]*1e15
let t_rise_ps = (r90 - r10)*1e12
let t_fall_ps = (f10 - f90)*1e12
echo "c_out_ff = $&c_out_ff"
echo "c_tap_ff = $&c_tap_ff"
echo "t_rise_ps = $&t_rise_ps"
echo "t_fall_ps = $&t_fall_ps"
.endc

.end
