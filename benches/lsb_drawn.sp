TROPS lsb_drawn: shrink per cell of the drawn lines under a pulse train

* ------------------------------------------------------------------------------
* lsb_drawn.sp  LSB of line A in the analog configuration
* ------------------------------------------------------------------------------
* The same measure as the converter's lsb deck, on the drawn lines with the
* equivalents of drawn_fixture.spice: a single pulse gives the sixteen cells'
* delay, the train then runs at the loop period, and the LSB is the last
* pulse's shrink over line A's eight cells.

.param vdd=1.8 vdda=1.8
* Largest time step, halved by the step record (make steprecord).
.param step_limit=5p
.csparam step_limit={step_limit}
.include drawn_fixture.spice

.save v(vdda) v(line_in) v(la_out) v(lb_out)

.control
set num_threads=1

* Every measure starts negative, and a failed one keeps that value, so the run
* quits with an error instead of printing it.

* ------------------------------------------------------------------------------
* One pulse: the loop period
* ------------------------------------------------------------------------------
* The period is 1.1 times the delay of the sixteen cells plus 1.3 ns for the
* gate, as in the converter's lsb deck.

alterparam period=100n
reset
tran 10p 30n 0 $&step_limit
let level = -1
let rise_in = -1
let rise_out = -1
let width_in = -1
let width_mid = -1
let r10 = -1
let r90 = -1
meas tran level find v(vdda) at=4n
let level = level/2
meas tran rise_in  when v(line_in)=level rise=1
meas tran rise_out when v(lb_out)=level rise=1
meas tran width_in  trig v(line_in) val=level rise=1 targ v(line_in) val=level fall=1
meas tran width_mid trig v(la_out)  val=level rise=1 targ v(la_out)  val=level fall=1
meas tran r10 when v(line_in)=0.2*level rise=1
meas tran r90 when v(line_in)=1.8*level rise=1
if level < 0 or rise_in < 0 or rise_out < 0 or width_in < 0 or width_mid < 0 or r10 < 0 or r90 < 0
  echo "Error: a measure of the single pulse failed"
  quit 1
end
let probe_ps = (width_in - width_mid)/8*1e12
if probe_ps < 5
  echo "Error: the single pulse shrinks $&probe_ps ps a cell"
  quit 1
end
let cells_delay = rise_out - rise_in
let period = 1.1*cells_delay + 1.3e-9
let laps = min(ceil(9.9e-9/(16*probe_ps*1e-12)), 24)
let period_ns = period*1e9
let input_rise_ps = (r90 - r10)*1e12
echo "period_ns = $&period_ns"
echo "laps = $&laps"
echo "input_rise_ps = $&input_rise_ps"

set cells_delay = $&cells_delay
set period = $&period
set laps = $&laps
set level = $&level

* ------------------------------------------------------------------------------
* Pulse train
* ------------------------------------------------------------------------------
* The run ends when the last pulse has left line B.

alterparam period = $period
reset
let stop = 5e-9 + ($laps - 1)*$period + 4e-9 + $cells_delay + 1e-9
tran 10p $&stop 0 $&step_limit
let first_in  = -1
let first_out = -1
let last_in   = -1
let last_mid  = -1
let last_out  = -1
meas tran first_in  trig v(line_in) val=$level rise=1 targ v(line_in) val=$level fall=1
meas tran first_out trig v(la_out)  val=$level rise=1 targ v(la_out)  val=$level fall=1
meas tran last_in   trig v(line_in) val=$level rise=$laps targ v(line_in) val=$level fall=$laps
meas tran last_mid  trig v(la_out)  val=$level rise=$laps targ v(la_out)  val=$level fall=$laps
meas tran last_out  trig v(lb_out)  val=$level rise=$laps targ v(lb_out)  val=$level fall=$laps
if first_in < 0 or first_out < 0 or last_in < 0 or last_mid < 0 or last_out < 0
  echo "Error: a measure of the pulse train failed"
  quit 1
end
let first_ps = (first_in - first_out)/8*1e12
let lsb_ps    = (last_in - last_mid)/8*1e12
let line_b_ps = (last_mid - last_out)/8*1e12
let load_drift_pct = (lsb_ps - first_ps)/first_ps*100
echo "lsb_ps = $&lsb_ps"
echo "first_shrink_ps = $&first_ps"
echo "load_drift_pct = $&load_drift_pct"
echo "line_b_shrink_ps = $&line_b_ps"

* Margins to the 28 to 60 ps limits.
let lsb_margin_ps = lsb_ps - 28
if 60 - lsb_ps < lsb_margin_ps
  let lsb_margin_ps = 60 - lsb_ps
end
let line_b_margin_ps = line_b_ps - 28
if 60 - line_b_ps < line_b_margin_ps
  let line_b_margin_ps = 60 - line_b_ps
end
echo "lsb_margin_ps = $&lsb_margin_ps"
echo "line_b_margin_ps = $&line_b_margin_ps"
.endc

.end
