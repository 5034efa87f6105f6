* Subcircuits for cabrel::subckt_ports, one a case.
.subckt sized A B w=1 l=2
.ends
.subckt bare
.ends
.subckt odd A B{ C
.ends
.subckt continued A B
+ C D
.ends
