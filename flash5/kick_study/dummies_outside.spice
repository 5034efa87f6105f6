.subckt slice INP INN CLKB TRK TRKB VBP VBC Q QB VDD VSS
Xsource mid VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 m=2
Xcascode tail VBC mid VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 m=2
Xpair outa outb INP INN tail tail abba_p_w2p5_l6_u4
Xloada outa VSS VSS sky130_fd_pr__res_xhigh_po_0p69 l=317
Xloadb outb VSS VSS sky130_fd_pr__res_xhigh_po_0p69 l=317
Xsa outa TRK ga VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8
Xsb outb TRK gb VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8
Xda outa TRKB outa VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.8
Xdb outb TRKB outb VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.8
Xlatch gb ga up down CLKB VDD VSS latch_first
Xsetbar up set_n VDD VSS inverter
Xresetbar down reset_n VDD VSS inverter
Xq set_n QB Q VDD VSS nand2
Xqb reset_n Q QB VDD VSS nand2
.ends
