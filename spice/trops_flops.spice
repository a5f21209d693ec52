* ------------------------------------------------------------------------------
* trops_flops.spice  eight flip-flops of the fine code
* ------------------------------------------------------------------------------

.subckt trops_flops d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 clear
+ q8 q7 q6 q5 q4 q3 q2 q1 vdd vss

* flip-flop i: set by d(i), reset by d(i+8)
xf1 d1 d9  clear q1 vdd vss trops_flop
xf2 d2 d10 clear q2 vdd vss trops_flop
xf3 d3 d11 clear q3 vdd vss trops_flop
xf4 d4 d12 clear q4 vdd vss trops_flop
xf5 d5 d13 clear q5 vdd vss trops_flop
xf6 d6 d14 clear q6 vdd vss trops_flop
xf7 d7 d15 clear q7 vdd vss trops_flop
xf8 d8 d16 clear q8 vdd vss trops_flop

* estimated wire loads
* The logic inputs on q are not modelled by the bridges, so the q wires carry
* their share.
cw_q1    q1    vss 2f
cw_q2    q2    vss 2f
cw_q3    q3    vss 2f
cw_q4    q4    vss 2f
cw_q5    q5    vss 2f
cw_q6    q6    vss 2f
cw_q7    q7    vss 2f
cw_q8    q8    vss 2f
cw_clear clear vss 5f

.ends trops_flops
