* Subcircuits for the net-name check, one a case.
.subckt clash D CK Q VDD VSS
Xfirst D CK d VDD VSS nand2
Xsecond d CK Q VDD VSS nand2
.ends
.subckt clean D CK Q VDD VSS
Xfirst D CK e VDD VSS nand2
Xsecond e CK Q VDD VSS
+ nand2
.ends
