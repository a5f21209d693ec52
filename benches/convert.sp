TROPS convert: full-scale and shortest pulses at 1 MS/s

* ------------------------------------------------------------------------------
* convert.sp  range errors and power at 1 MS/s
* ------------------------------------------------------------------------------

.param vdd=1.8 vdda=1.8
* 25 ps: at 50 ps the Icarus shim reported time reversals at the 200 MHz clock.
.param step_limit=25p
.csparam step_limit={step_limit}
.include converter_fixture.spice
.model trops_logic_cosim d_cosim simulation="ivlng"
+      sim_args=["$ROOT/build/rtl/trops_logic.vvp"] delay=10p

* two frames: 9.5 ns, then 0.5 ns 1 us later
vstart start_a 0 pwl(0 0 4n 0 4.1n {vdd} 24n {vdd} 24.1n 0
+                    1004n 0 1004.1n {vdd} 1024n {vdd} 1024.1n 0)
vpulse pulse_source 0 pwl(0 0 20n 0 20.1n {vdd} 29.5n {vdd} 29.6n 0
+                         1020n 0 1020.1n {vdd} 1020.5n {vdd} 1020.6n 0)

.save v(done_a) v(valid_a) v(ovf_a) v(arm) v(vdda) v(core_vdd)
.save v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8)
.save i(vsense_vdda) i(vsense_vdd)
.save v(xcore.d1) v(xcore.d2) v(xcore.d3) v(xcore.d4) v(xcore.d5) v(xcore.d6)
.save v(xcore.d7) v(xcore.d8) v(xcore.d9) v(xcore.d10) v(xcore.d11) v(xcore.d12)
.save v(xcore.d13) v(xcore.d14) v(xcore.d15) v(xcore.d16)

.control
set num_threads=1
option klu
option rshunt=1e9
option gmin=1e-10
* Should gmin and source stepping fail, the operating point comes from a
* transient of 2 us in steps of at most 10 ns. ngspice's own fallback of 10 us
* in 100 ns steps failed at fast in the clean-clone CI of commit 67e7787. On
* that run's deck the finer one converged by hand, also with the iteration
* limits or the gmin and source steps raised (design failure 29).
optran 1 1 1 10n 2u 0
* The run ends when the second frame's done has fallen with valid high, since
* nothing follows it. The second frame's start clears valid at 1.0075 us.
stop when time > 1.01u when v(valid_a) > 0.5 when v(done_a) < 0.1
tran 10p 2u 0 $&step_limit

meas tran half find v(core_vdd) at=40n
let level = half/2
let range_errors = 0
let code_1 = -1
let code_2 = -1

* frames
foreach frame 1 2
  let frame_start = ($frame - 1)*1u
  let frame_end = frame_start + 1u
  let t_done = -1
  let t_disarm = -1
  meas tran t_done when v(done_a)=0.5 rise=$frame
  meas tran t_disarm when v(arm)=$&level fall=$frame
  if t_done lt frame_start or t_done gt frame_end
    echo "frame $frame: no done within the frame"
    let range_errors = range_errors + 1
  else
    let sample = t_done + 2n
    let code = 0
    let weight = 1
    foreach bit c0 c1 c2 c3 c4 c5 c6 c7 c8
      meas tran bit_level find v($bit) at=$&sample
      if bit_level gt 0.5
        let code = code + weight
      end
      let weight = 2*weight
    end
    meas tran valid_level find v(valid_a) at=$&sample
    let t_last_tap = -1
    foreach tap d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16
      let t_fall = -1
      meas tran t_fall when v(xcore.$tap)=$&level fall=last from=$&frame_start to=$&frame_end
      if t_fall gt t_last_tap
        let t_last_tap = t_fall
      end
    end
    echo "frame $frame: code $&code, valid $&valid_level"
    if valid_level lt 0.5 or code eq 0 or code gt 510
      let range_errors = range_errors + 1
    end
    if t_disarm lt t_last_tap
      echo "frame $frame: arm fell before the last tap pulse"
      let range_errors = range_errors + 1
    end
    let code_$frame = code
  end
end
echo "range_errors = $&range_errors"
echo "code_full_scale = $&code_1"
echo "code_shortest = $&code_2"

* power of the full-scale frame
let supply_power = v(vdda)*i(vsense_vdda) + v(core_vdd)*i(vsense_vdd)
meas tran energy integ supply_power from=0 to=1u
let power_mw = energy/1u*1000
echo "power_mw = $&power_mw"
let time_steps = length(time)
let t_end_ns = time[length(time) - 1]*1e9
echo "time_steps = $&time_steps"
echo "t_end_ns = $&t_end_ns"
.endc

.end
