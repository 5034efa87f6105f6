* PMOS-input StrongARM latch with its tail reset to VSS, as the kick study
* first drew it. The cell in cells/latch.spice resets the tail to the inner nodes.
.subckt latch_tail_reset INP INN OUTP OUTN CLKB VDD VSS
Xtail tail CLKB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2

* input pair
Xinp left INP tail VDD sky130_fd_pr__pfet_g5v0d10v5 w=48 l=1
Xinn right INN tail VDD sky130_fd_pr__pfet_g5v0d10v5 w=48 l=1

* cross-coupled pairs
Xpn OUTN OUTP left VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1
Xpp OUTP OUTN right VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1
Xnn OUTN OUTP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1
Xnp OUTP OUTN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1

* reset
Xrn OUTN CLKB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8
Xrp OUTP CLKB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8
Xrl left CLKB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8
Xrr right CLKB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8
Xrt tail CLKB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8
.ends
