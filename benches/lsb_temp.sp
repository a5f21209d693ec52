TROPS lsb_temp: LSB of line A under load from -20 to 100 C

* ------------------------------------------------------------------------------
* lsb_temp.sp  LSB deviation over temperature
* ------------------------------------------------------------------------------

.param vdd=1.8 vdda=1.8
* Largest time step, halved by the step record (make steprecord).
.param step_limit=5p
.csparam step_limit={step_limit}
.include line_fixture.spice

.save v(vdda) v(line_in) v(la_out) v(lb_out) v(vrefh) v(vrefl)

.control
set num_threads=1
* Should gmin and source stepping fail, the operating point comes from a
* transient in which every source ramps up over 2 us and settles by 10 us,
* as at power-up, so that the reference starts through its start-up branch.
* The fallback without the ramp converged or failed at fast with a change of
* the iteration limits alone (hand runs of the operating point, 2026-12-26).
optran 1 1 1 100n 10u 2u

* The sweep's vectors are made before the first run, in the plot that every
* run can read.
let temps = vector(5)
let temps[0] = -20
let temps[1] = 0
let temps[2] = 27
let temps[3] = 60
let temps[4] = 100
let lsb = vector(5)
let index = 0

* Every measure starts negative, and a failed one keeps that value, so the run
* quits with an error instead of printing it.

* ------------------------------------------------------------------------------
* Loop period and train length at 27 C
* ------------------------------------------------------------------------------
* One train length and period serve the five temperatures, so that every
* temperature sees the same load.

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
* Train at each temperature
* ------------------------------------------------------------------------------
* reset puts back the deck's own temperature, so the option follows it. The
* run is 20% longer than at 27 C for the slower cells at 100 C.

alterparam period = $period
while index lt 5
  let celsius = temps[index]
  let kelvin = celsius + 273
  set celsius = $&celsius
  set kelvin = $&kelvin
  reset
  option temp = $celsius
  let stop = 5e-9 + ($laps - 1)*$period + 4e-9 + 1.2*$cells_delay/2 + 1e-9
  tran 10p $&stop 0 $&step_limit
  let last_in  = -1
  let last_mid = -1
  let vrefh_level = -1
  let vrefl_level = -1
  meas tran last_in  trig v(line_in) val=$level rise=$laps targ v(line_in) val=$level fall=$laps
  meas tran last_mid trig v(la_out)  val=$level rise=$laps targ v(la_out)  val=$level fall=$laps
  meas tran vrefh_level find v(vrefh) at=4n
  meas tran vrefl_level find v(vrefl) at=4n
  if last_in < 0 or last_mid < 0 or vrefh_level < 0 or vrefl_level < 0
    echo "Error: a measure of the pulse train failed"
    quit 1
  end
  let value = (last_in - last_mid)/8*1e12
  let lsb[index] = value
  echo "lsb_ps_at_$kelvin = $&value"
  echo "vrefh_v_at_$kelvin = $&vrefh_level"
  echo "vrefl_v_at_$kelvin = $&vrefl_level"
  let index = index + 1
end

* largest deviation from 27 C
let deviation = 100*abs(lsb/lsb[2] - 1)
let lsb_temp_dev_pct = vecmax(deviation)
echo "lsb_temp_dev_pct = $&lsb_temp_dev_pct"
.endc

.end
