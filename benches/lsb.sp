TROPS lsb: shrink per cell of line A under a full-scale pulse train

* ------------------------------------------------------------------------------
* lsb.sp  LSB, load drift and minimum width of the cells
* ------------------------------------------------------------------------------

.param vdd=1.8 vdda=1.8
* Largest time step, halved by the step record (make steprecord).
.param step_limit=5p
.csparam step_limit={step_limit}
.include line_fixture.spice

.save v(vdda) v(line_in) v(xla.a1) v(la_out) v(lb_out)

.control
set num_threads=1
* Should gmin and source stepping fail, the operating point comes from a
* transient in which every source ramps up over 2 us and settles by 10 us,
* as at power-up, so that the reference starts through its start-up branch.
* The fallback without the ramp converged or failed at fast with a change of
* the iteration limits alone (hand runs of the operating point, 2026-12-26).
optran 1 1 1 100n 10u 2u

* Every measure starts negative, and a failed one keeps that value, so the run
* quits with an error instead of printing it.

* ------------------------------------------------------------------------------
* One pulse: loop period and train length
* ------------------------------------------------------------------------------
* The loop period is 1.1 times the delay of the sixteen cells plus 1.3 ns for
* the gate, close to the loop deck's 15.6 and 12.0 ns at tt and fast. The
* train lasts as many laps as a stretched 9.5 ns pulse needs to die.

alterparam period=100n
reset
tran 10p 26n 0 $&step_limit
let level = -1
let rise_in = -1
let rise_out = -1
let width_in = -1
let width_mid = -1
meas tran level find v(vdda) at=4n
let level = level/2
meas tran rise_in  when v(line_in)=level rise=1
meas tran rise_out when v(lb_out)=level rise=1
meas tran width_in  trig v(line_in) val=level rise=1 targ v(line_in) val=level fall=1
meas tran width_mid trig v(la_out)  val=level rise=1 targ v(la_out)  val=level fall=1
if level < 0 or rise_in < 0 or rise_out < 0 or width_in < 0 or width_mid < 0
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
echo "period_ns = $&period_ns"
echo "laps = $&laps"

* Vectors stay with the plot of their run, so the figures that later runs
* need are kept as variables.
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
let first_ps  = (first_in - first_out)/8*1e12
let lsb_ps    = (last_in - last_mid)/8*1e12
let line_b_ps = (last_mid - last_out)/8*1e12
let load_drift_pct = (lsb_ps - first_ps)/first_ps*100
echo "lsb_ps = $&lsb_ps"
echo "first_shrink_ps = $&first_ps"
echo "load_drift_pct = $&load_drift_pct"
echo "line_b_shrink_ps = $&line_b_ps"

* Margins to the 28 to 60 ps limits. Line A is the drawn line where it has a
* layout, line B is always the schematic with estimated wire loads.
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

* ------------------------------------------------------------------------------
* Minimum width
* ------------------------------------------------------------------------------
* Single pulses, halving the interval of source widths between one that cell 1
* drops and one that it passes. The figure is the narrowest pulse at cell 1's
* input that cell 1 passed. Peaks decide, so that no measure fails by design.

alterparam period=100n
set short = 0.2e-9
set long = 1.4e-9
set passed = -1
set step = 0
while $step < 7
  if $step = 0
    let width = $long
  else
    let width = ($short + $long)/2
  end
  alterparam width = $&width
  set width = $&width
  reset
  tran 10p 11n 0 $&step_limit
  let peak_in  = -10
  let peak_out = -10
  let end_out  = -10
  meas tran peak_in  max v(line_in) from=5n to=11n
  meas tran peak_out max v(xla.a1)  from=5n to=11n
  meas tran end_out  find v(xla.a1) at=11n
  if peak_in < -5 or peak_out < -5 or end_out < -5
    echo "Error: a measure of the width search failed"
    quit 1
  end
  if peak_in > $level and peak_out > $level and end_out < $level
    let cell_in = -1
    meas tran cell_in trig v(line_in) val=$level rise=1 targ v(line_in) val=$level fall=1
    if cell_in < 0
      echo "Error: a measure of the width search failed"
      quit 1
    end
    set long = $width
    set passed = $&cell_in
  else
    if $step = 0
      echo "Error: cell 1 drops the widest pulse of the search"
      quit 1
    end
    set short = $width
  end
  let next = $step + 1
  set step = $&next
end
let min_width_ps = $passed*1e12
echo "min_width_ps = $&min_width_ps"
.endc

.end
