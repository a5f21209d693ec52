TROPS ref_startup: reference start-up under a 10 us vdda ramp

* ------------------------------------------------------------------------------
* ref_startup.sp  reference start-up after a slow supply ramp
* ------------------------------------------------------------------------------

.param vdd=1.8 vdda=1.8
* Largest time step, halved by the step record (make steprecord).
.param step_limit=20n
.csparam step_limit={step_limit}
.include ../spice/trops_flops.spice
.param ramp_start=1u ramp=10u

* ------------------------------------------------------------------------------
* Supply and ground
* ------------------------------------------------------------------------------

vvdda vdda_pin 0 pwl(0 0 {ramp_start} 0 {ramp_start + ramp} {vdda})
rvdda vdda_pin vdda_pkg 0.5
lvdda vdda_pkg vdda     1n
vvdd  vdd_pin  0 pwl(0 0 {ramp_start} 0 {ramp_start + ramp} {vdd})
rvdd  vdd_pin  vdd_pkg  0.5
lvdd  vdd_pkg  vdd      1n
rvss  vss      vss_pkg  0.5
lvss  vss_pkg  0        1n

* ------------------------------------------------------------------------------
* Reference and its load
* ------------------------------------------------------------------------------
* The cells idle with their inputs low, as they do at power-up.

xbias vrefh vrefl vdda vss trops_bias

xcell1  vss out1 tap1 vrefh vrefl vdda vss trops_cell
xcell2  vss out2 tap2 vrefh vrefl vdda vss trops_cell
xcell3  vss out3 tap3 vrefh vrefl vdda vss trops_cell
xcell4  vss out4 tap4 vrefh vrefl vdda vss trops_cell
xcell5  vss out5 tap5 vrefh vrefl vdda vss trops_cell
xcell6  vss out6 tap6 vrefh vrefl vdda vss trops_cell
xcell7  vss out7 tap7 vrefh vrefl vdda vss trops_cell
xcell8  vss out8 tap8 vrefh vrefl vdda vss trops_cell
xcell9  vss out9 tap9 vrefh vrefl vdda vss trops_cell
xcell10 vss out10 tap10 vrefh vrefl vdda vss trops_cell
xcell11 vss out11 tap11 vrefh vrefl vdda vss trops_cell
xcell12 vss out12 tap12 vrefh vrefl vdda vss trops_cell
xcell13 vss out13 tap13 vrefh vrefl vdda vss trops_cell
xcell14 vss out14 tap14 vrefh vrefl vdda vss trops_cell
xcell15 vss out15 tap15 vrefh vrefl vdda vss trops_cell
xcell16 vss out16 tap16 vrefh vrefl vdda vss trops_cell
xcell17 vss out17 tap17 vrefh vrefl vdda vss trops_cell
xcell18 vss out18 tap18 vrefh vrefl vdda vss trops_cell
xcell19 vss out19 tap19 vrefh vrefl vdda vss trops_cell
xcell20 vss out20 tap20 vrefh vrefl vdda vss trops_cell

* the taps of sixteen cells drive the flip-flops on vdd, which ramps with vdda
xflops tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+      vss q8 q7 q6 q5 q4 q3 q2 q1 vdd vss trops_flops

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------

.control
set num_threads=1
save v(vrefh) v(vrefl)
tran 10n 15u 0 $&step_limit

* Every measure starts negative, and a failed one keeps that value, so the run
* quits with an error instead of printing it.
let vrefh_end = -1
let vrefl_end = -1
let settle_h  = -1
let settle_l  = -1

* final values
meas tran vrefh_end avg v(vrefh) from=14u to=15u
meas tran vrefl_end avg v(vrefl) from=14u to=15u

* last entry into the 1% bands
let band_h = abs(v(vrefh) - vrefh_end) - 0.01 * vrefh_end
let band_l = abs(v(vrefl) - vrefl_end) - 0.01 * vrefl_end
meas tran settle_h when band_h=0 cross=last
meas tran settle_l when band_l=0 cross=last

if vrefh_end < 0 or vrefl_end < 0 or settle_h < 0 or settle_l < 0
  echo "Error: a start-up measure failed"
  quit 1
end

* time after the ramp end, zero if settled before it
let ramp_end = 11u
let settle   = max(settle_h, settle_l)
let startup  = max(settle - ramp_end, 0) * 1e6
echo "startup_us = $&startup"
echo "vrefh_v = $&vrefh_end"
echo "vrefl_v = $&vrefl_end"
.endc

.end
