* Model parameters that hold only the nmos mismatch constant.
.param
+ sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 = 8.200e-03
