* Exclusive OR of A and B, an AOI22 on A B and on their complements.
.subckt xor2 A B Y VDD VSS
Xnia AB A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.8
Xpia AB A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.8
Xnib BB B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.8
Xpib BB B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.8
Xna n1 A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.8
Xnb Y B n1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.8
Xnbb Y BB n2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.8
Xnab n2 AB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.8
Xpa p A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.8
Xpb p B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.8
Xpbb Y BB p VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.8
Xpab Y AB p VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.8
.ends
