* Majority of A, B and C. The mirror gate drives YB, its complement, and an
* inverter restores Y.
.subckt majority A B C Y VDD VSS
Xna1 n1 A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.8
Xnb1 YB B n1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.8
Xnc YB C n2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.8
Xna2 n2 A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.8
Xnb2 n2 B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.8
Xpa1 p1 A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.8
Xpb1 YB B p1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.8
Xpc YB C p2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.8
Xpa2 p2 A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.8
Xpb2 p2 B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.8
Xno Y YB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.8
Xpo Y YB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.8
.ends
