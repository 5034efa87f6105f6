.subckt inverter A Y VDD VSS
Xp Y A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.8
Xn Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8
.ends
