* Model parameters with the pmos mismatch constant garbled.
.param
+ sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 = 8.200e-03
+ sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5 = 1.2x0e-02
