TROPS logic in d_cosim, smoke test
* ------------------------------------------------------------------------------
* logic_cosim_smoke.sp  trops_logic through d_cosim with a crude core
* ------------------------------------------------------------------------------

.param vsup = 1.8

vdd vdd 0 {vsup}

* ------------------------------------------------------------------------------
* Logic
* ------------------------------------------------------------------------------
alogic [clk rst_n start busy ovr q8 q7 q6 q5 q4 q3 q2 q1]
+      [arm clear ready done valid ovf code8 code7 code6 code5 code4 code3 code2 code1 code0]
+      trops_logic_cosim
.model trops_logic_cosim d_cosim simulation="ivlng"
+      sim_args=["$ROOT/build/rtl/trops_logic.vvp"] delay=10p

aclock vdd clk clock_200m
.model clock_200m d_osc cntl_array=[0 2] freq_array=[200meg 200meg]
+      duty_cycle=0.5 init_phase=0 rise_delay=10p fall_delay=10p

* ------------------------------------------------------------------------------
* Bench and core emulation
* ------------------------------------------------------------------------------
* The core is reduced to PWL sources. After arm rises at 17.5 ns, the
* pulse ends at 25 ns (busy), q8 falls twice in laps of 12 ns, and the last
* lap stops after cell 3, so the code must be 16 * 2 + 3 = 35.
*
* rst_n must start low and rise after the first clock edge at 2.5 ns. Icarus
* starts every input at 0, so only that edge resets the logic.
vrst   rst_n_a 0 pwl(0 0  3.5n 0  3.6n {vsup})
vstart start_a 0 pwl(0 0  4n 0  4.1n {vsup}  24n {vsup}  24.1n 0)
vbusy  busy_a  0 pwl(0 0 25n 0 25.1n {vsup})
vovr   ovr_a   0 0
vq8    q8_a    0 pwl(0 0 24n 0 24.1n {vsup} 30n {vsup} 30.1n 0
+                    36n 0 36.1n {vsup} 42n {vsup} 42.1n 0)
vq7    q7_a    0 0
vq6    q6_a    0 0
vq5    q5_a    0 0
vq4    q4_a    0 0
vq3    q3_a    0 pwl(0 0 44n 0 44.1n {vsup})
vq2    q2_a    0 pwl(0 0 43n 0 43.1n {vsup})
vq1    q1_a    0 pwl(0 0 42n 0 42.1n {vsup})

ain [rst_n_a start_a busy_a ovr_a q8_a q7_a q6_a q5_a q4_a q3_a q2_a q1_a]
+   [rst_n start busy ovr q8 q7 q6 q5 q4 q3 q2 q1] to_logic
.model to_logic adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p

aout [arm clear ready done valid ovf code8 code7 code6 code5 code4 code3 code2 code1 code0]
+    [arm_a clear_a ready_a done_a valid_a ovf_a c8 c7 c6 c5 c4 c3 c2 c1 c0] from_logic
.model from_logic dac_bridge out_low=0 out_high={vsup} out_undef={vsup/2}
+      input_load=1f t_rise=50p t_fall=50p

.control
set num_threads=1
tran 0.1n 200n

* A failed meas leaves its old value, so every figure starts invalid
let t_done = -1
let t_arm = -1
let t_disarm = -1
meas tran t_done   when v(done_a)=0.9 rise=1
meas tran t_arm    when v(arm_a)=0.9 rise=1
meas tran t_disarm when v(arm_a)=0.9 fall=1

if t_done gt 0
  let tp = t_done + 5n
  let v_valid = 0
  let v_ovf = 1.8
  meas tran v_valid find v(valid_a) at=$&tp
  meas tran v_ovf   find v(ovf_a)   at=$&tp
  let code = 0
  let weight = 1
  foreach bit c0 c1 c2 c3 c4 c5 c6 c7 c8
    let v_bit = 0.9
    meas tran v_bit find v($bit) at=$&tp
    let code = code + weight * (v_bit gt 0.9)
    let weight = 2 * weight
  end
  echo "arm rises at $&t_arm s, falls at $&t_disarm s"
  echo "done at $&t_done s"
  echo "code = $&code"
  echo "valid = $&v_valid V, ovf = $&v_ovf V"
  if (code eq 35) & (v_valid gt 0.9) & (v_ovf lt 0.9)
    echo "smoke: PASS"
  else
    echo "smoke: FAIL"
  end
else
  echo "smoke: FAIL, done never rose"
end
.endc

.end
