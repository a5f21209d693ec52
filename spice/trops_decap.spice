* ------------------------------------------------------------------------------
* trops_decap.spice  vdda decoupling, 21.6 pF of MIM
* ------------------------------------------------------------------------------

* Twelve 30 um squares at about 2 fF/um2. Separate instances, so that each
* square draws its own mismatch.
.subckt trops_decap vdda vss
xc1  vdda vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2  vdda vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc3  vdda vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc4  vdda vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc5  vdda vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc6  vdda vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc7  vdda vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc8  vdda vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc9  vdda vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc10 vdda vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc11 vdda vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc12 vdda vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends trops_decap
