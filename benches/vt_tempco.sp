TROPS vt_tempco: threshold tempcos of the Schmitt devices

* ------------------------------------------------------------------------------
* vt_tempco.sp  threshold tempcos of the Schmitt devices
* ------------------------------------------------------------------------------

.param vdd=1.8 vdda=1.8

* Constant-current threshold, 100 nA per square, taken on diode-connected
* devices at the sizes drawn in trops_schmitt.

* MN1, bottom NMOS (beta4)
in4 vdda gate4 {100n*0.42/0.15}
xmn1 gate4 gate4 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42

* MNF, NMOS feedback (beta6)
in6 vdda gate6 {100n*1.5/0.15}
xmnf gate6 gate6 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.44 as=0.44 pd=3.58 ps=3.58

* MP1, top PMOS (beta1)
ip1 gate1 0 {100n*1/0.15}
xmp1 gate1 gate1 vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* MPF, PMOS feedback (beta5)
ip5 gate5 0 {100n*0.42/0.15}
xmpf gate5 gate5 vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42

vsupply vdda 0 {vdda}

.control
set num_threads=1

* thresholds at both ends of the temperature range
option temp=-20
op
option temp=100
op
let vtn_cold  = op1.gate4
let vtnf_cold = op1.gate6
let vtp_cold  = op1.vdda - op1.gate1
let vtpf_cold = op1.vdda - op1.gate5
let vtn_hot   = op2.gate4
let vtnf_hot  = op2.gate6
let vtp_hot   = op2.vdda - op2.gate1
let vtpf_hot  = op2.vdda - op2.gate5

* tempcos over 120 K
let tc_n  = (vtn_hot - vtn_cold)/120*1000
let tc_nf = (vtnf_hot - vtnf_cold)/120*1000
let tc_p  = (vtp_hot - vtp_cold)/120*1000
let tc_pf = (vtpf_hot - vtpf_cold)/120*1000
let ratio = tc_p/tc_n
echo "vtn_tempco_mv_per_k = $&tc_n"
echo "vtn_feedback_tempco_mv_per_k = $&tc_nf"
echo "vtp_tempco_mv_per_k = $&tc_p"
echo "vtp_feedback_tempco_mv_per_k = $&tc_pf"
echo "tempco_ratio_p_to_n = $&ratio"

* beta1/beta5 that the balance condition asks for, given beta4/beta6 as drawn
let x = sqrt(0.42/1.5)
let side = x/(1 + x)/ratio
let y = side/(1 - side)
let beta15 = y*y
echo "beta4_beta6_drawn = 0.28"
echo "beta1_beta5_balanced = $&beta15"
echo "beta1_beta5_drawn = 2.38"
.endc

.end
