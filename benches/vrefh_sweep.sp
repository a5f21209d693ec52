TROPS vrefh sweep: shrink of line A's cells with the references forced

* ------------------------------------------------------------------------------
* vrefh_sweep.sp  cell shrink against a forced vrefh
* ------------------------------------------------------------------------------

.include ../spice/trops_flops.spice

.param vdd=1.8 vdda=1.8
.param vrefh_set=0.7 vrefl_drop=0.6 width=4n edge=100p
.param step_limit=5p
.csparam step_limit={step_limit}

* ideal supplies and forced references
vvdda vdda 0 {vdda}
vvdd  vdd  0 {vdd}
vvss  vss  0 0
vvrefh vrefh 0 {vrefh_set}
vvrefl vrefl 0 {vdda - vrefl_drop}

* pulse through the input buffer and a driving cell, so cell 1 sees a cell's edges
vsource source 0 pwl(0 0 2n 0 {2n+edge} {vdd} {2n+width} {vdd} {2n+width+edge} 0)
xdriver source vss vss vdd vdd line_in sky130_fd_sc_hd__buf_2
xc0 line_in a0 d0 vrefh vrefl vdda vss trops_cell

* cells 1 to 8, cell 9 as the next line's load
xc1 a0 a1 d1 vrefh vrefl vdda vss trops_cell
xc2 a1 a2 d2 vrefh vrefl vdda vss trops_cell
xc3 a2 a3 d3 vrefh vrefl vdda vss trops_cell
xc4 a3 a4 d4 vrefh vrefl vdda vss trops_cell
xc5 a4 a5 d5 vrefh vrefl vdda vss trops_cell
xc6 a5 a6 d6 vrefh vrefl vdda vss trops_cell
xc7 a6 a7 d7 vrefh vrefl vdda vss trops_cell
xc8 a7 a8 d8 vrefh vrefl vdda vss trops_cell
xc9 a8 a9 d9 vrefh vrefl vdda vss trops_cell

* taps loaded by the flip-flops, as in the core
xflops d1 d2 d3 d4 d5 d6 d7 d8 d9 d9 d9 d9 d9 d9 d9 d9 vss
+      q8 q7 q6 q5 q4 q3 q2 q1 vdd vss trops_flops

.save v(a0) v(a8) v(vdda)

.control
set num_threads=1
option klu

foreach millivolts 200 300 400 500 600 700 800 900 1000 1100 1200
  let level = $millivolts/1000
  alterparam vrefh_set = $&level
  reset
  tran 10p 22n 0 $&step_limit
  meas tran supply find v(vdda) at=1n
  let half = supply/2
  let w_in = -1
  let w_out = -1
  meas tran w_in  trig v(a0) val=half rise=1 targ v(a0) val=half fall=1
  meas tran w_out trig v(a8) val=half rise=1 targ v(a8) val=half fall=1
  if w_in lt 0 or w_out lt 0
    echo "Error: the pulse did not pass eight cells at vrefh $millivolts mV"
    quit 1
  end
  let shrink = (w_in - w_out)/8*1e12
  echo "shrink_ps_at_$millivolts = $&shrink"
end
.endc

.end
