.subckt nor2 A B Y VDD VSS
Xpa mid A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.8
Xpb Y B mid VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.8
Xna Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8
Xnb Y B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8
.ends
