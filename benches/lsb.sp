TROPS lsb: shrink per cell of line A under a full-scale pulse train

* ------------------------------------------------------------------------------
* lsb.sp  LSB, load drift and minimum width of the cells
* ------------------------------------------------------------------------------

.param vdd=1.8 vdda=1.8
* Largest time step, halved by the step record (make steprecord).
.param step_limit=5p
.csparam step_limit={step_limit}
.include line_fixture.spice

* Twenty 4 ns pulses at the fast loop period load the reference as a
* full-scale conversion does. The width is taken at cell 1 and cell 8.

.save v(vdda) v(xla.a1) v(la_out) v(xla.a2) v(xla.a3) v(xla.a4) v(xla.a5) v(xla.a6) v(xla.a7)
.save v(xlb.b9) v(xlb.b10) v(xlb.b11) v(xlb.b12) v(xlb.b13) v(xlb.b14) v(xlb.b15) v(lb_out)
.save v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15) v(d16)

.control
set num_threads=1

* pulse train
tran 10p 250n 0 $&step_limit
meas tran half find v(vdda) at=4n
let level = half/2
meas tran first_in  trig v(xla.a1) val=level rise=1  targ v(xla.a1) val=level fall=1
meas tran first_out trig v(la_out) val=level rise=1  targ v(la_out) val=level fall=1
meas tran last_in   trig v(xla.a1) val=level rise=20 targ v(xla.a1) val=level fall=20
meas tran last_out  trig v(la_out) val=level rise=20 targ v(la_out) val=level fall=20
let first_ps  = (first_in - first_out)/7*1e12
let last_ps   = (last_in - last_out)/7*1e12
let lsb_ps    = last_ps
let drift_pct = (last_ps - first_ps)/first_ps*100
echo "lsb_ps = $&lsb_ps"
echo "first_shrink_ps = $&first_ps"
echo "last_shrink_ps = $&last_ps"
echo "load_drift_pct = $&drift_pct"

* one narrow pulse, followed until it dies
alterparam width=0.45n
alterparam period=200n
reset
tran 10p 14n 0 $&step_limit
meas tran half find v(vdda) at=4n
let level = half/2
let narrowest = 1
let dying = 0
let fired = 0
foreach node xla.a1 xla.a2 xla.a3 xla.a4 xla.a5 xla.a6 xla.a7 la_out xlb.b9 xlb.b10 xlb.b11 xlb.b12 xlb.b13 xlb.b14 xlb.b15 lb_out
  let high = v($node) gt level
  meas tran seen integ high from=0 to=14n
  if seen gt 20p
    let fired = fired + 1
    let dying = seen
  end
end
foreach tap d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16
  let high = v($tap) gt level
  meas tran seen integ high from=0 to=14n
  if seen gt 20p
    if seen lt narrowest
      let narrowest = seen
    end
  end
end
let min_width_ps = dying*1e12
let narrowest_tap_ps = narrowest*1e12
echo "cells_fired = $&fired"
echo "min_width_ps = $&min_width_ps"
echo "narrowest_tap_ps = $&narrowest_tap_ps"
.endc

.end
