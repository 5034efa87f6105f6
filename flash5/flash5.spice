.subckt flash5 VIN VREFP VREFN CLK PD CODE0 CODE1 CODE2 CODE3 CODE4 BYPASS RATIO23 VDD VSS

* DIVIDER AND LADDER
* The divider has no switch at its foot, so VDIV never rises past VIN / 5.
Xdivider VIN VDIV VSS VSS divider_a4_b1_w2p85_l139p635
Xladder VREFP VREFN TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 TAP16 TAP17 TAP18 TAP19 TAP20 TAP21 TAP22 TAP23 TAP24 TAP25 TAP26 TAP27 TAP28 TAP29 TAP30 TAP31 VSS VSS ladder_w2p85_l5p7_s32

* COMPARATORS
Xcomparator1 VDIV TAP1 CLKB TRK TRKB VBP VBC T1 TB1 VDD VSS comparator
Xcomparator2 VDIV TAP2 CLKB TRK TRKB VBP VBC T2 TB2 VDD VSS comparator
Xcomparator3 VDIV TAP3 CLKB TRK TRKB VBP VBC T3 TB3 VDD VSS comparator
Xcomparator4 VDIV TAP4 CLKB TRK TRKB VBP VBC T4 TB4 VDD VSS comparator
Xcomparator5 VDIV TAP5 CLKB TRK TRKB VBP VBC T5 TB5 VDD VSS comparator
Xcomparator6 VDIV TAP6 CLKB TRK TRKB VBP VBC T6 TB6 VDD VSS comparator
Xcomparator7 VDIV TAP7 CLKB TRK TRKB VBP VBC T7 TB7 VDD VSS comparator
Xcomparator8 VDIV TAP8 CLKB TRK TRKB VBP VBC T8 TB8 VDD VSS comparator
Xcomparator9 VDIV TAP9 CLKB TRK TRKB VBP VBC T9 TB9 VDD VSS comparator
Xcomparator10 VDIV TAP10 CLKB TRK TRKB VBP VBC T10 TB10 VDD VSS comparator
Xcomparator11 VDIV TAP11 CLKB TRK TRKB VBP VBC T11 TB11 VDD VSS comparator
Xcomparator12 VDIV TAP12 CLKB TRK TRKB VBP VBC T12 TB12 VDD VSS comparator
Xcomparator13 VDIV TAP13 CLKB TRK TRKB VBP VBC T13 TB13 VDD VSS comparator
Xcomparator14 VDIV TAP14 CLKB TRK TRKB VBP VBC T14 TB14 VDD VSS comparator
Xcomparator15 VDIV TAP15 CLKB TRK TRKB VBP VBC T15 TB15 VDD VSS comparator
Xcomparator16 VDIV TAP16 CLKB TRK TRKB VBP VBC T16 TB16 VDD VSS comparator
Xcomparator17 VDIV TAP17 CLKB TRK TRKB VBP VBC T17 TB17 VDD VSS comparator
Xcomparator18 VDIV TAP18 CLKB TRK TRKB VBP VBC T18 TB18 VDD VSS comparator
Xcomparator19 VDIV TAP19 CLKB TRK TRKB VBP VBC T19 TB19 VDD VSS comparator
Xcomparator20 VDIV TAP20 CLKB TRK TRKB VBP VBC T20 TB20 VDD VSS comparator
Xcomparator21 VDIV TAP21 CLKB TRK TRKB VBP VBC T21 TB21 VDD VSS comparator
Xcomparator22 VDIV TAP22 CLKB TRK TRKB VBP VBC T22 TB22 VDD VSS comparator
Xcomparator23 VDIV TAP23 CLKB TRK TRKB VBP VBC T23 TB23 VDD VSS comparator
Xcomparator24 VDIV TAP24 CLKB TRK TRKB VBP VBC T24 TB24 VDD VSS comparator
Xcomparator25 VDIV TAP25 CLKB TRK TRKB VBP VBC T25 TB25 VDD VSS comparator
Xcomparator26 VDIV TAP26 CLKB TRK TRKB VBP VBC T26 TB26 VDD VSS comparator
Xcomparator27 VDIV TAP27 CLKB TRK TRKB VBP VBC T27 TB27 VDD VSS comparator
Xcomparator28 VDIV TAP28 CLKB TRK TRKB VBP VBC T28 TB28 VDD VSS comparator
Xcomparator29 VDIV TAP29 CLKB TRK TRKB VBP VBC T29 TB29 VDD VSS comparator
Xcomparator30 VDIV TAP30 CLKB TRK TRKB VBP VBC T30 TB30 VDD VSS comparator
Xcomparator31 VDIV TAP31 CLKB TRK TRKB VBP VBC T31 TB31 VDD VSS comparator

* ENCODER AND OUTPUT REGISTERS
Xencoder T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 D0 D1 D2 D3 D4 BYPASSD RATIO23D VDD VSS encoder
Xoutputs D0 D1 D2 D3 D4 BYPASSD RATIO23D CK FORCEB CODE0 CODE1 CODE2 CODE3 CODE4 BYPASS RATIO23 VDD VSS outputs

* CONTROL AND BIAS
Xcontrol CLK PD VREFP CLKB TRK TRKB CK BIASPD FORCEB POR VDD VSS control
Xbias BIASPD VBP VBC VDD VSS bias
.ends
