TROPS lsb_temp: LSB of line A under load from -20 to 100 C

* ------------------------------------------------------------------------------
* lsb_temp.sp  LSB deviation over temperature
* ------------------------------------------------------------------------------

.param vdd=1.8 vdda=1.8
* Largest time step, halved by the step record (make steprecord).
.param step_limit=5p
.csparam step_limit={step_limit}
.include line_fixture.spice

.save v(vdda) v(xla.a1) v(la_out) v(vrefh)

.control
set num_threads=1

* train at each temperature
* reset puts back the deck's own temperature, so the option follows it.
let temps = vector(5)
let temps[0] = -20
let temps[1] = 0
let temps[2] = 27
let temps[3] = 60
let temps[4] = 100
let lsb = vector(5)
let index = 0
while index lt 5
  let celsius = temps[index]
  reset
  option temp = $&celsius
  tran 10p 250n 0 $&step_limit
  meas tran half find v(vdda) at=4n
  let level = half/2
  meas tran last_in  trig v(xla.a1) val=level rise=20 targ v(xla.a1) val=level fall=20
  meas tran last_out trig v(la_out) val=level rise=20 targ v(la_out) val=level fall=20
  let value = (last_in - last_out)/7*1e12
  let lsb[index] = value
  let kelvin = celsius + 273
  meas tran vrefh_level find v(vrefh) at=4n
  echo "lsb_ps_at_$&kelvin = $&value"
  echo "vrefh_v_at_$&kelvin = $&vrefh_level"
  let index = index + 1
end

* largest deviation from 27 C
let deviation = 100*abs(lsb/lsb[2] - 1)
let lsb_temp_dev_pct = vecmax(deviation)
echo "lsb_temp_dev_pct = $&lsb_temp_dev_pct"
.endc

.end
