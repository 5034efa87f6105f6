* Model parameters with the pmos mismatch constant given twice.
.param
+ sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5 = 1.200e-02
+ sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5 = 1.300e-02
