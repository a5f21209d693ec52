TROPS mismatch: cell shrinks of line A and gate change of one sample

* ------------------------------------------------------------------------------
* mismatch.sp  cell shrink spread and gate change per sample
* ------------------------------------------------------------------------------

.param vdd=1.8 vdda=1.8
* Largest time step, halved by the step record.
.param step_limit=5p
.csparam step_limit={step_limit}
.include loop_fixture.spice

.save v(vdda) v(gate_out) v(loop)
.save v(xla.a1) v(xla.a2) v(xla.a3) v(xla.a4) v(xla.a5) v(xla.a6) v(xla.a7) v(line_mid)

.control
set num_threads=1
option klu
* Under KLU the operating point of the regulated reference fails without a
* larger gmin and a shunt. 1 Gohm on every node leaks 2 nA at most.
option rshunt=1e9
option gmin=1e-10

* ------------------------------------------------------------------------------
* One 4.3 ns pulse, once round the loop
* ------------------------------------------------------------------------------
* The run ends once the pulse has left the gate a second time. The stop time
* covers the slowest lap of tt, fast and tt at 100 C with margin. A later lap
* leaves the last measure failed, and the deck quits.

alterparam width = 4.3n
reset
tran 10p 54n 0 $&step_limit
meas tran vdda_idle find v(vdda) at=22n
let level = vdda_idle/2
let failed = 0

* widths on pass 1, and at the gate on pass 2
let width_gate_1 = -1
meas tran width_gate_1 trig v(gate_out) val=level rise=1 targ v(gate_out) val=level fall=1
let failed = failed + (width_gate_1 le 0)
foreach k 1 2 3 4 5 6 7
  let width_a$k = -1
  meas tran width_a$k trig v(xla.a$k) val=level rise=1 targ v(xla.a$k) val=level fall=1
  let failed = failed + (width_a$k le 0)
end
let width_a8 = -1
meas tran width_a8 trig v(line_mid) val=level rise=1 targ v(line_mid) val=level fall=1
let failed = failed + (width_a8 le 0)
let width_loop = -1
meas tran width_loop trig v(loop) val=level rise=1 targ v(loop) val=level fall=1
let failed = failed + (width_loop le 0)
let width_gate_2 = -1
meas tran width_gate_2 trig v(gate_out) val=level rise=2 targ v(gate_out) val=level fall=2
let failed = failed + (width_gate_2 le 0)
if failed gt 0
  echo "Error: $&failed measures failed"
  quit 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

let total = 0
foreach k 2 3 4 5 6 7 8
  let previous = $k - 1
  set previous = "$&previous"
  let shrink_c$k = (width_a$previous - width_a$k)*1e12
  let total = total + shrink_c$k
end
let lsb_ps = total/7
let squares = 0
foreach k 2 3 4 5 6 7 8
  let squares = squares + (shrink_c$k - lsb_ps)*(shrink_c$k - lsb_ps)
end
let cell_shrink_sigma_ps = sqrt(squares/6)
let gate_change_ps = (width_gate_2 - width_loop)*1e12

echo "shrink_c2_ps = $&shrink_c2"
echo "shrink_c3_ps = $&shrink_c3"
echo "shrink_c4_ps = $&shrink_c4"
echo "shrink_c5_ps = $&shrink_c5"
echo "shrink_c6_ps = $&shrink_c6"
echo "shrink_c7_ps = $&shrink_c7"
echo "shrink_c8_ps = $&shrink_c8"
echo "cell_shrink_sigma_ps = $&cell_shrink_sigma_ps"
echo "lsb_ps = $&lsb_ps"
echo "gate_change_ps = $&gate_change_ps"
.endc

.end
