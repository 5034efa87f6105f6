* Written by flash5/encoder.py. Run `python3 flash5/encoder.py` after a change.
* The 31 rows of flash5's Gray encoder. D4 to D0 are the code ahead of its
* registers, and BYPASS and RATIO23 come from c(8) and c(12).
.subckt encoder T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 D0 D1 D2 D3 D4 BYPASS RATIO23 VDD VSS

* ROWS
Xrow1 VDD T1 T2 c1 c1 c3 g0_1_0 VDD VSS gray_slice
Xrow2 T1 T2 T3 c2 c2 c6 g1_1_0 VDD VSS gray_slice
Xrow3 T2 T3 T4 c3 g0_1_0 g0_1_1 g0_2_0 VDD VSS gray_slice
Xrow4 T3 T4 T5 c4 c5 c7 g0_1_1 VDD VSS gray_slice
Xrow5 T4 T5 T6 c5 c4 c12 g2_1_0 VDD VSS gray_slice
Xrow6 T5 T6 T7 c6 g1_1_0 g1_1_1 g1_2_0 VDD VSS gray_slice
Xrow7 T6 T7 T8 c7 g0_2_0 g0_2_1 g0_3_0 VDD VSS gray_slice
Xrow8 T7 T8 T9 c8 c9 c11 g0_1_2 VDD VSS gray_slice
Xrow9 T8 T9 T10 c9 c10 c14 g1_1_1 VDD VSS gray_slice
Xrow10 T9 T10 T11 c10 g0_1_2 g0_1_3 g0_2_1 VDD VSS gray_slice
Xrow11 T10 T11 T12 c11 c13 c15 g0_1_3 VDD VSS gray_slice
Xrow12 T11 T12 T13 c12 c8 c24 g3 VDD VSS gray_slice
Xrow13 T12 T13 T14 c13 g2_1_0 g2_1_1 g2 VDD VSS gray_slice
Xrow14 T13 T14 T15 c14 g1_2_0 g1_2_1 g1 VDD VSS gray_slice
Xrow15 T14 T15 T16 c15 g0_3_0 g0_3_1 g0 VDD VSS gray_slice
Xrow16 T15 T16 T17 D4 D4 g3 D3 VDD VSS gray_slice
Xrow17 T16 T17 T18 c17 D3 g2 D2 VDD VSS gray_slice
Xrow18 T17 T18 T19 c18 D2 g1 D1 VDD VSS gray_slice
Xrow19 T18 T19 T20 c19 D1 g0 D0 VDD VSS gray_slice
Xrow20 T19 T20 T21 c20 c17 c19 g0_1_4 VDD VSS gray_slice
Xrow21 T20 T21 T22 c21 c18 c22 g1_1_2 VDD VSS gray_slice
Xrow22 T21 T22 T23 c22 g0_1_4 g0_1_5 g0_2_2 VDD VSS gray_slice
Xrow23 T22 T23 T24 c23 c21 c23 g0_1_5 VDD VSS gray_slice
Xrow24 T23 T24 T25 c24 c20 c28 g2_1_1 VDD VSS gray_slice
Xrow25 T24 T25 T26 c25 g1_1_2 g1_1_3 g1_2_1 VDD VSS gray_slice
Xrow26 T25 T26 T27 c26 g0_2_2 g0_2_3 g0_3_1 VDD VSS gray_slice
Xrow27 T26 T27 T28 c27 c25 c27 g0_1_6 VDD VSS gray_slice
Xrow28 T27 T28 T29 c28 c26 c30 g1_1_3 VDD VSS gray_slice
Xrow29 T28 T29 T30 c29 g0_1_6 g0_1_7 g0_2_3 VDD VSS gray_slice
Xrow30 T29 T30 T31 c30 c29 c31 g0_1_7 VDD VSS gray_slice
Xrow31 T30 T31 VSS c31 VSS VSS spare VDD VSS gray_slice

* FLAGS
Xbypass c8 BYPASS VDD VSS inverter
Xratio BYPASS c12 RATIO23 VDD VSS nor2
.ends
