TROPS lsb_supply: LSB of line A under load from 1.7 to 1.9 V

* ------------------------------------------------------------------------------
* lsb_supply.sp  static LSB supply sensitivity
* ------------------------------------------------------------------------------

.param vdd=1.8 vdda=1.8
* Largest time step, halved by the step record (make steprecord).
.param step_limit=5p
.csparam step_limit={step_limit}
.include line_fixture.spice

.save v(vdda) v(line_in) v(la_out) v(lb_out)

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
let volts = vector(3)
let volts[0] = 1.7
let volts[1] = 1.8
let volts[2] = 1.9
let lsb = vector(3)
let index = 0

* Every measure starts negative, and a failed one keeps that value, so the run
* quits with an error instead of printing it.

* ------------------------------------------------------------------------------
* Loop period and train length at the corner's own supply
* ------------------------------------------------------------------------------
* One train length and period serve the three supplies, because the supply
* moves the loop period by a few percent and the load by less. Each run lasts
* twice as long as line A needs at the corner's supply, for slower cells at 1.7 V.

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
* Both supplies stepped together
* ------------------------------------------------------------------------------

alterparam period = $period
while index lt 3
  let supply = volts[index]
  let level = supply/2
  let millivolts = supply*1000
  set supply = $&supply
  set level = $&level
  set millivolts = $&millivolts
  alterparam vdd = $supply
  alterparam vdda = $supply
  reset
  let stop = 5e-9 + ($laps - 1)*$period + 4e-9 + 2.0*$cells_delay/2 + 1e-9
  tran 10p $&stop 0 $&step_limit
  let last_in  = -1
  let last_mid = -1
  meas tran last_in  trig v(line_in) val=$level rise=$laps targ v(line_in) val=$level fall=$laps
  meas tran last_mid trig v(la_out)  val=$level rise=$laps targ v(la_out)  val=$level fall=$laps
  if last_in < 0 or last_mid < 0
    echo "Error: a measure of the pulse train failed"
    quit 1
  end
  let value = (last_in - last_mid)/8*1e12
  let lsb[index] = value
  echo "lsb_ps_at_$millivolts = $&value"
  let index = index + 1
end

* steepest step, in percent of the 1.8 V LSB per mV
let low_step  = abs(lsb[1] - lsb[0])/lsb[1]*100/100
let high_step = abs(lsb[2] - lsb[1])/lsb[1]*100/100
let lsb_supply_sens_pct_per_mv = max(low_step, high_step)
echo "lsb_supply_sens_pct_per_mv = $&lsb_supply_sens_pct_per_mv"
.endc

.end
