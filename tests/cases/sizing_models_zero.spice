* Model parameters with the pmos mismatch constant at zero.
.param
+ sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5 = 0.000e+00 ;  was zero
