* One row of the bubble-correcting encoder. C is the majority of TL, T and
* TH, which are t(k-1), t(k) and t(k+1). HB falls on the hot line, where C is
* high and the row above has CBH high. Each code bit runs through every row
* as a chain of OR stages, and the level above ties S0 to S4 to H or to VSS
* by the row's code.
.subckt encoder_slice TL T TH CBH I0 I1 I2 I3 I4 S0 S1 S2 S3 S4 C CB H HB O0 O1 O2 O3 O4 VDD VSS

* MAJORITY
Xlow TL T low VDD VSS nand2
Xhigh T TH high VDD VSS nand2
Xouter TL TH outer VDD VSS nand2
Xmajority low high outer C VDD VSS nand3
Xcomplement C CB VDD VSS inverter

* HOT LINE
Xhot C CBH HB VDD VSS nand2
Xline HB H VDD VSS inverter

* OR CHAIN
Xnor0 I0 S0 n0 VDD VSS nor2
Xor0 n0 O0 VDD VSS inverter
Xnor1 I1 S1 n1 VDD VSS nor2
Xor1 n1 O1 VDD VSS inverter
Xnor2 I2 S2 n2 VDD VSS nor2
Xor2 n2 O2 VDD VSS inverter
Xnor3 I3 S3 n3 VDD VSS nor2
Xor3 n3 O3 VDD VSS inverter
Xnor4 I4 S4 n4 VDD VSS nor2
Xor4 n4 O4 VDD VSS inverter
.ends
