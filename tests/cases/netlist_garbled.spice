* A device line that the net-name check does not read.
.subckt garbled A Y VDD VSS
M1 Y A VSS VSS nmos w=1 l=1
.ends
