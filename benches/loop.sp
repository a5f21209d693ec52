TROPS loop: loop delay and width change of the input gate

* ------------------------------------------------------------------------------
* loop.sp  loop delay and width change of the input gate
* ------------------------------------------------------------------------------

.param vdd=1.8 vdda=1.8
* Largest time step, halved by the step record (make steprecord).
.param step_limit=5p
.csparam step_limit={step_limit}
.include loop_fixture.spice

.save v(vdda) v(vdd) v(gate_out) v(loop) v(busy) v(ovr)
.save v(xla.a1) v(xla.a2) v(xla.a3) v(xla.a4) v(xla.a5) v(xla.a6) v(xla.a7) v(line_mid)

.control
set num_threads=1
option klu
* Under KLU the operating point of the regulated reference fails without a
* larger gmin and a shunt. 1 Gohm on every node leaks 2 nA at most.
option rshunt=1e9
option gmin=1e-10

* ------------------------------------------------------------------------------
* Over range
* ------------------------------------------------------------------------------
* A 40 ns pulse is longer than the loop, so ovr must set when its leading edge
* returns. That return also times the first pass for the later stop times.

alterparam width = 40n
reset
tran 10p 50n 0 $&step_limit
meas tran half find v(vdda) at=22n
meas tran half_vdd find v(vdd) at=22n
let level = half/2
meas tran first_pass when v(loop)=level rise=1
meas tran ovr_end find v(ovr) at=50n
let ovr_set = ovr_end gt half_vdd/2
let pass = first_pass - 23n
set pass = "$&pass"
set ovr_set = "$&ovr_set"

* ------------------------------------------------------------------------------
* 4 ns at the loop
* ------------------------------------------------------------------------------
* This run also gives the offset from pulse_in to the loop, the LSB, the lap
* and the gate delay. A second pulse 1.5 ns after the first must be blocked.

alterparam width = 4.3n
alterparam gap = 1.5n
let stop_time = 23n + 1.6*$pass + 4.3n + 1n
set stop_time = "$&stop_time"
reset
tran 10p $stop_time 0 $&step_limit
meas tran half find v(vdda) at=22n
meas tran half_vdd find v(vdd) at=22n
let level = half/2
let logic_level = half_vdd/2
meas tran width_loop trig v(loop) val=level rise=1 targ v(loop) val=level fall=1
meas tran width_in   trig v(gate_out) val=level rise=1 targ v(gate_out) val=level fall=1
meas tran width_out  trig v(gate_out) val=level rise=2 targ v(gate_out) val=level fall=2
meas tran first_out  when v(gate_out)=level rise=1
meas tran second_out when v(gate_out)=level rise=2
meas tran loop_back  when v(loop)=level rise=1
meas tran busy_cleared find v(busy) at=21n
meas tran busy_set     find v(busy) at=30n
meas tran ovr_peak max v(ovr) from=21n to=$stop_time
let change_4n = (width_out - width_loop)*1e12
let loop_4n = width_loop*1e12
let offset = width_loop - 4.3n
let lsb = (width_in - width_loop)/16
let lap = second_out - first_out
let gate_delay = first_out - 23n
let blocked = second_out gt loop_back
let busy_good = (busy_cleared lt logic_level) & (busy_set gt logic_level)
let ovr_low = ovr_peak lt logic_level
set offset = "$&offset"
set lsb = "$&lsb"
set lap = "$&lap"
set gate_delay = "$&gate_delay"
set blocked = "$&blocked"
set busy_good = "$&busy_good"
set ovr_low = "$&ovr_low"
set change_4n = "$&change_4n"
set loop_4n = "$&loop_4n"
alterparam gap = 200n

* ------------------------------------------------------------------------------
* 9.9 ns at the loop
* ------------------------------------------------------------------------------

let width = 9.9n - $offset
let stop_time = 23n + $gate_delay + 2*$lap + 0.5n
set width = "$&width"
set stop_time = "$&stop_time"
alterparam width = $width
reset
tran 10p $stop_time 0 $&step_limit
meas tran half find v(vdda) at=22n
meas tran half_vdd find v(vdd) at=22n
let level = half/2
meas tran width_loop trig v(loop) val=level rise=1 targ v(loop) val=level fall=1
meas tran width_out  trig v(gate_out) val=level rise=2 targ v(gate_out) val=level fall=2
meas tran lap_start when v(gate_out)=level rise=2
meas tran lap_end   when v(gate_out)=level rise=3
meas tran ovr_peak max v(ovr) from=21n to=$stop_time
let change_9n9 = (width_out - width_loop)*1e12
let loop_9n9 = width_loop*1e12
let loop_delay = (lap_end - lap_start)*1e9
if ovr_peak ge half_vdd/2
  set ovr_low = 0
end
set change_9n9 = "$&change_9n9"
set loop_9n9 = "$&loop_9n9"
set loop_delay = "$&loop_delay"

* ------------------------------------------------------------------------------
* Over range just under the loop delay
* ------------------------------------------------------------------------------
* A pulse 0.2 ns shorter than the loop has left pulse_in when its leading edge
* returns, but its stretch is still being injected, so ovr must set.

let width = $loop_delay*1e-9 - 0.2e-9
let stop_time = 23n + $pass + 1n
set width = "$&width"
set stop_time = "$&stop_time"
alterparam width = $width
reset
tran 10p $stop_time 0 $&step_limit
meas tran half_vdd find v(vdd) at=22n
meas tran ovr_near_peak max v(ovr) from=21n to=$stop_time
let ovr_near = ovr_near_peak gt half_vdd/2
set ovr_near = "$&ovr_near"

* ------------------------------------------------------------------------------
* Minimum plus 4 LSB at the loop
* ------------------------------------------------------------------------------
* The recirculated pulse dies within a few cells of line A. The input width of
* the last cell that still fires is taken as the cells' minimum width. Where
* the LSB is small the first guess can lie under the minimum width, so a pulse
* that does not pass the gate a second time, or passes it and dies in cell 1,
* is retried 4 LSB wider, at most four times. A runt can reach the loop and
* still die in the gate or in cell 1.

let width = 0.3n + 5*$lsb - $offset
set width_min4 = "$&width"
set tries = 0
set found = 0
while $found eq 0
  let stop_time = 23n + $gate_delay + $lap + 5n
  set stop_time = "$&stop_time"
  alterparam width = $width_min4
  reset
  tran 10p $stop_time 0 $&step_limit
  meas tran half find v(vdda) at=22n
  let level = half/2
  let gate_second = -1
  meas tran gate_second when v(gate_out)=level rise=2
  if gate_second gt 0
    let width_out = -1
    meas tran width_out trig v(gate_out) val=level rise=2 targ v(gate_out) val=level fall=2
    let high = v(xla.a1) gt level
    meas tran seen integ high from=gate_second to=$stop_time
    if width_out gt 0 and seen gt 0.5*width_out
      set found = 1
    end
  end
  if $found eq 0
    let tries = $tries + 1
    let width = $width_min4 + 4*$lsb
    set tries = "$&tries"
    set width_min4 = "$&width"
    if $tries gt 4
      echo "Error: no pulse passed the gate and cell 1 a second time near the minimum width plus 4 LSB"
      quit 1
    end
  end
end
meas tran width_loop trig v(loop) val=level rise=1 targ v(loop) val=level fall=1
meas tran width_out  trig v(gate_out) val=level rise=2 targ v(gate_out) val=level fall=2
meas tran lap_start when v(gate_out)=level rise=2
let narrowest = 1
let previous = width_out
foreach node xla.a1 xla.a2 xla.a3 xla.a4 xla.a5 xla.a6 xla.a7 line_mid
  let high = v($node) gt level
  meas tran seen integ high from=lap_start to=$stop_time
  if seen gt 0.5*previous
    let narrowest = previous
  end
  let previous = seen
end
if narrowest ge 1
  echo "Error: the recirculated pulse left no pulse in line A"
  quit 1
end
let change_min4 = (width_out - width_loop)*1e12
let loop_min4 = width_loop*1e12
set change_min4 = "$&change_min4"
set loop_min4 = "$&loop_min4"
set narrowest = "$&narrowest"
set loop_width_min4 = "$&width_loop"

* ------------------------------------------------------------------------------
* Minimum width at the loop
* ------------------------------------------------------------------------------
* Aim half an LSB above the cells' minimum width. Near the minimum the loop
* width grows faster than the input width, so the step back is divided by 1.5.
* A pulse that does not pass the gate a second time is retried 1 LSB wider.

let width = $width_min4 - ($loop_width_min4 - $narrowest - 0.5*$lsb)/1.5
set width = "$&width"
set tries = 0
set found = 0
while $found eq 0
  alterparam width = $width
  let stop_time = 23n + $gate_delay + $lap + $width + 1n
  set stop_time = "$&stop_time"
  reset
  tran 10p $stop_time 0 $&step_limit
  meas tran half find v(vdda) at=22n
  let level = half/2
  let gate_second = -1
  meas tran gate_second when v(gate_out)=level rise=2
  if gate_second gt 0
    set found = 1
  else
    let tries = $tries + 1
    let width = $width + $lsb
    set tries = "$&tries"
    set width = "$&width"
    if $tries gt 2
      echo "Error: no pulse passed the gate a second time near the minimum width"
      quit 1
    end
  end
end
meas tran width_loop trig v(loop) val=level rise=1 targ v(loop) val=level fall=1
meas tran width_out  trig v(gate_out) val=level rise=2 targ v(gate_out) val=level fall=2
let change_min = (width_out - width_loop)*1e12
let loop_min = width_loop*1e12
set change_min = "$&change_min"
set loop_min = "$&loop_min"

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

let worst = $change_min
if abs($change_min4) gt abs(worst)
  let worst = $change_min4
end
if abs($change_4n) gt abs(worst)
  let worst = $change_4n
end
if abs($change_9n9) gt abs(worst)
  let worst = $change_9n9
end
let cell_min_ps = $narrowest*1e12
let lsb_ps = $lsb*1e12
let inject_delay_ns = $gate_delay*1e9
echo "loop_delay_ns = $loop_delay"
echo "inject_delay_ns = $&inject_delay_ns"
echo "gate_width_change_ps = $&worst"
echo "gate_change_min_ps = $change_min"
echo "gate_change_min4_ps = $change_min4"
echo "gate_change_4n_ps = $change_4n"
echo "gate_change_9n9_ps = $change_9n9"
echo "loop_width_min_ps = $loop_min"
echo "loop_width_min4_ps = $loop_min4"
echo "loop_width_4n_ps = $loop_4n"
echo "loop_width_9n9_ps = $loop_9n9"
echo "cell_min_width_ps = $&cell_min_ps"
echo "loop_lsb_ps = $&lsb_ps"
echo "busy_ok = $busy_good"
echo "second_blocked = $blocked"
echo "ovr_clear = $ovr_low"
echo "ovr_set = $ovr_set"
echo "ovr_set_under_loop = $ovr_near"
.endc

.end
