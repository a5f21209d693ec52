* ------------------------------------------------------------------------------
* converter_fixture.spice  whole converter with its logic in d_cosim
* ------------------------------------------------------------------------------

.include ../spice/trops_core.spice

* ------------------------------------------------------------------------------
* Package
* ------------------------------------------------------------------------------
* One ground for analog, digital and the aggressors. Zero-volt sources
* sense the core's own supply current.

vvdda vdda_pin 0 {vdda}
rvdda vdda_pin vdda_pkg 0.5
lvdda vdda_pkg vdda_board 1n
vsense_vdda vdda_board vdda 0

vvdd  vdd_pin  0 {vdd}
rvdd  vdd_pin  vdd_pkg 0.5
lvdd  vdd_pkg  vdd 1n
vsense_vdd vdd core_vdd 0

rvss  vss vss_pkg 0.5
lvss  vss_pkg 0 1n

* ------------------------------------------------------------------------------
* Core
* ------------------------------------------------------------------------------

xcore pulse_in arm clear q8 q7 q6 q5 q4 q3 q2 q1 busy ovr vdda core_vdd vss trops_core

* sensor pulse into a buf_2
* Each deck drives pulse_source with 100 ps edges, and start_a.
xpulse pulse_source vss vss vdd vdd pulse_in sky130_fd_sc_hd__buf_2

* control from the logic through buf_1
xarm   arm_logic   vss vss vdd vdd arm   sky130_fd_sc_hd__buf_1
xclear clear_logic vss vss vdd vdd clear sky130_fd_sc_hd__buf_1

* ------------------------------------------------------------------------------
* Logic in d_cosim
* ------------------------------------------------------------------------------
* rst_n starts low: Icarus starts every input at 0 and never sees a level
* that is already high at time zero. Each deck gives the d_cosim model,
* because $ROOT is filled in only in the deck itself.

alogic [clk rst_n start busy_d ovr_d q8_d q7_d q6_d q5_d q4_d q3_d q2_d q1_d]
+      [arm_d clear_d ready done valid ovf code8 code7 code6 code5 code4 code3 code2 code1 code0]
+      trops_logic_cosim

* 200 MHz, the clock period that trops_logic's windows are derived for
aclock vdd clk clock_200m
.model clock_200m d_osc cntl_array=[0 2] freq_array=[200meg 200meg]
+      duty_cycle=0.5 init_phase=0 rise_delay=10p fall_delay=10p

ain [rst_n_a start_a busy ovr q8 q7 q6 q5 q4 q3 q2 q1]
+   [rst_n start busy_d ovr_d q8_d q7_d q6_d q5_d q4_d q3_d q2_d q1_d] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* Until its first clock edge the logic's outputs are unknown. They are held
* at their reset level, low, because half of vdd on arm and clear left the
* gate's latches and the flip-flops without an operating point under KLU.
aout [arm_d clear_d] [arm_logic clear_logic] drive_logic
.model drive_logic dac_bridge out_low=0 out_high={vdd} out_undef=0
+      input_load=1f t_rise=50p t_fall=50p

aread [ready done valid ovf code8 code7 code6 code5 code4 code3 code2 code1 code0]
+     [ready_a done_a valid_a ovf_a c8 c7 c6 c5 c4 c3 c2 c1 c0] read_logic
.model read_logic dac_bridge out_low=0 out_high=1 out_undef=0.5
+      input_load=1f t_rise=50p t_fall=50p

* reset
* The logic is reset only by the first clock edge at 2.5 ns, which it sees
* with rst_n still low. Released before that edge, rst_n left it unreset and
* no conversion started.
vrst rst_n_a 0 pwl(0 0 3.5n 0 3.6n {vdd})

* The self-biased reference leaves the operating point ill-conditioned once
* line A is extracted, and at fast the loop and convert decks found none.
* These guesses, 0.43 and 0.68 of vdda, were set near the outputs of an
* earlier reference; the present one gives vrefh at 0.23 of vdda at tt and
* 100 C and 0.32 at fast and -20 C, and vrefl near 0.70. They only start the
* search. They stay as they are, because the search is so ill-conditioned at
* fast that a change of iteration limits alone flips its outcome (design
* failure 29).
.nodeset v(xcore.vrefh)={0.43*vdda} v(xcore.vrefl)={0.68*vdda}
