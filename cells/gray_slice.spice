* One row of the Gray encoder. C is the majority of TL, T and TH, which are
* t(k-1), t(k) and t(k+1). The XOR2 beside it serves whichever tree the level
* above wires to XA, XB and X.
.subckt gray_slice TL T TH C XA XB X VDD VSS
Xmajority TL T TH C VDD VSS majority
Xxor XA XB X VDD VSS xor2
.ends
