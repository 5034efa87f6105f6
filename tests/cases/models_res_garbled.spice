* Model parameters with the resistor head constant garbled.
.param
+ sw_mm_sky130_fd_pr__res_xhigh_po = 4.640e-02
+ sw_mm_sky130_fd_pr__res_generic_po_head = 6.3.0e-02
