TROPS flop_reset: set edge while the reset tap is still high

* ------------------------------------------------------------------------------
* flop_reset.sp  edge-triggered reset of the fine-code flip-flop
* ------------------------------------------------------------------------------

.param vdd=1.8 vdda=1.8
* Largest time step, halved by the step record (make steprecord).
.param step_limit=10p
.csparam step_limit={step_limit}

* A wide pulse holds the reset tap d(8+i) high for most of a lap. The next
* set edge on d(i) comes while it is still high, and must set the flip-flop.

vvdda vdda 0 {vdda}
vvdd  vdd  0 {vdd}

* taps driven as in the line: buf_2, one cell, its tap buffer, 4 fF of wire
xbias vrefh vrefl vdda 0 trops_bias
vclk clk_source 0 pwl(0 0 10n 0 10.1n {vdd} 19.3n {vdd} 19.4n 0
+                     22n 0 22.1n {vdd} 31.3n {vdd} 31.4n 0
+                     45n 0 45.1n {vdd} 47n {vdd} 47.1n 0)
vrst rst_source 0 pwl(0 0 14n 0 14.1n {vdd} 23.3n {vdd} 23.4n 0
+                     26n 0 26.1n {vdd} 35.3n {vdd} 35.4n 0)
xclk_drive clk_source 0 0 vdd vdd clk_in sky130_fd_sc_hd__buf_2
xrst_drive rst_source 0 0 vdd vdd rst_in sky130_fd_sc_hd__buf_2
xclk_cell clk_in clk_out clk vrefh vrefl vdda 0 trops_cell
xrst_cell rst_in rst_out rst vrefh vrefl vdda 0 trops_cell
cw_clk clk 0 4f
cw_rst rst 0 4f

* clear from the logic's buffer, high for the first 5 ns and again at 50 ns
vclear clear_source 0 pwl(0 {vdd} 5n {vdd} 5.05n 0 50n 0 50.05n {vdd} 52n {vdd} 52.05n 0)
xclear clear_source 0 0 vdd vdd clear sky130_fd_sc_hd__buf_1

xflop clk rst clear q vdd 0 trops_flop
cw_q q 0 2f

.control
set num_threads=1
tran 10p 56n 0 $&step_limit

* expected q at each sample time
let sample_times = vector(6)
let expected = vector(6)
compose sample_times values 13n 17n 25n 29n 48n 54n
compose expected values 1 0 1 0 1 0
let half = v(vdd)[0]/2
let wrong_states = 0
let k = 0
while k lt 6
  let t = sample_times[k]
  let q_level = -1
  meas tran q_level find v(q) at=$&t
  let high = q_level gt half
  let wrong = (high ne expected[k]) or (q_level lt -0.5)
  let wrong_states = wrong_states + wrong
  let k = k + 1
end
echo "wrong_states = $&wrong_states"
.endc

.end
