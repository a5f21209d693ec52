TROPS lsb_supply: LSB of line A under load from 1.7 to 1.9 V

* ------------------------------------------------------------------------------
* lsb_supply.sp  static LSB supply sensitivity
* ------------------------------------------------------------------------------

.param vdd=1.8 vdda=1.8
* Largest time step, halved by the step record (make steprecord).
.param step_limit=5p
.csparam step_limit={step_limit}
.include line_fixture.spice

.save v(vdda) v(xla.a1) v(la_out)

.control
set num_threads=1

* both supplies stepped together
let volts = vector(3)
let volts[0] = 1.7
let volts[1] = 1.8
let volts[2] = 1.9
let lsb = vector(3)
let index = 0
while index lt 3
  let supply = volts[index]
  alterparam vdd = $&supply
  alterparam vdda = $&supply
  reset
  tran 10p 250n 0 $&step_limit
  meas tran half find v(vdda) at=4n
  let level = half/2
  meas tran last_in  trig v(xla.a1) val=level rise=20 targ v(xla.a1) val=level fall=20
  meas tran last_out trig v(la_out) val=level rise=20 targ v(la_out) val=level fall=20
  let value = (last_in - last_out)/7*1e12
  let lsb[index] = value
  let millivolts = supply*1000
  echo "lsb_ps_at_$&millivolts = $&value"
  let index = index + 1
end

* steepest step, in percent of the 1.8 V LSB per mV
let low_step  = abs(lsb[1] - lsb[0])/lsb[1]*100/100
let high_step = abs(lsb[2] - lsb[1])/lsb[1]*100/100
let lsb_supply_sens_pct_per_mv = max(low_step, high_step)
echo "lsb_supply_sens_pct_per_mv = $&lsb_supply_sens_pct_per_mv"
.endc

.end
