.subckt nand3 A B C Y VDD VSS
Xpa Y A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.8
Xpb Y B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.8
Xpc Y C VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.8
Xna Y A upper VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.8
Xnb upper B lower VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.8
Xnc lower C VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.8
.ends
