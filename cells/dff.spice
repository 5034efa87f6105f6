* D flip-flop that takes D on the falling edge of CK. SN low forces Q high
* and RN low forces Q low, without a clock.
.subckt dff D CK SN RN Q VDD VSS
Xclock CK CKB VDD VSS inverter

* MASTER
* Transparent while CK is high.
Xmn D CK a VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8
Xmp D CKB a VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.8
Xmaster a RN b VDD VSS nand2
Xmfeed b SN af VDD VSS nand2
Xmfn af CKB a VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8
Xmfp af CK a VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.8

* SLAVE
* Transparent while CK is low.
Xsn b CKB c VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8
Xsp b CK c VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.8
Xslave c SN e VDD VSS nand2
Xsfeed e RN cf VDD VSS nand2
Xsfn cf CK c VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8
Xsfp cf CKB c VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.8

* OUTPUT
* Q comes from cf, which SN and RN set through one NAND2 whatever the
* clock does. Taken from c, Q dipped by a tenth of VDD at each falling edge
* under SN, while c followed the master's old value for a gate delay.
Xout cf Q VDD VSS inverter
.ends
