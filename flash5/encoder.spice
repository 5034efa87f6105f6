* Written by flash5/encoder.py. Run `python3 flash5/encoder.py` after a change.
* The 32 encoder rows of flash5. D4 to D0 are the code ahead of its
* registers, and BYPASS and RATIO23 come from c(8) and c(12).
.subckt encoder T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 D0 D1 D2 D3 D4 BYPASS RATIO23 VDD VSS

* ROWS
Xrow0 VDD VDD T1 cb1 chain0_1 chain1_1 chain2_1 chain3_1 chain4_1 VSS VSS VSS VSS VSS c0 cb0 hot0 hotb0 D0 D1 D2 D3 D4 VDD VSS encoder_slice
Xrow1 VDD T1 T2 cb2 chain0_2 chain1_2 chain2_2 chain3_2 chain4_2 hot1 VSS VSS VSS VSS c1 cb1 hot1 hotb1 chain0_1 chain1_1 chain2_1 chain3_1 chain4_1 VDD VSS encoder_slice
Xrow2 T1 T2 T3 cb3 chain0_3 chain1_3 chain2_3 chain3_3 chain4_3 VSS hot2 VSS VSS VSS c2 cb2 hot2 hotb2 chain0_2 chain1_2 chain2_2 chain3_2 chain4_2 VDD VSS encoder_slice
Xrow3 T2 T3 T4 cb4 chain0_4 chain1_4 chain2_4 chain3_4 chain4_4 hot3 hot3 VSS VSS VSS c3 cb3 hot3 hotb3 chain0_3 chain1_3 chain2_3 chain3_3 chain4_3 VDD VSS encoder_slice
Xrow4 T3 T4 T5 cb5 chain0_5 chain1_5 chain2_5 chain3_5 chain4_5 VSS VSS hot4 VSS VSS c4 cb4 hot4 hotb4 chain0_4 chain1_4 chain2_4 chain3_4 chain4_4 VDD VSS encoder_slice
Xrow5 T4 T5 T6 cb6 chain0_6 chain1_6 chain2_6 chain3_6 chain4_6 hot5 VSS hot5 VSS VSS c5 cb5 hot5 hotb5 chain0_5 chain1_5 chain2_5 chain3_5 chain4_5 VDD VSS encoder_slice
Xrow6 T5 T6 T7 cb7 chain0_7 chain1_7 chain2_7 chain3_7 chain4_7 VSS hot6 hot6 VSS VSS c6 cb6 hot6 hotb6 chain0_6 chain1_6 chain2_6 chain3_6 chain4_6 VDD VSS encoder_slice
Xrow7 T6 T7 T8 BYPASS chain0_8 chain1_8 chain2_8 chain3_8 chain4_8 hot7 hot7 hot7 VSS VSS c7 cb7 hot7 hotb7 chain0_7 chain1_7 chain2_7 chain3_7 chain4_7 VDD VSS encoder_slice
Xrow8 T7 T8 T9 cb9 chain0_9 chain1_9 chain2_9 chain3_9 chain4_9 VSS VSS VSS hot8 VSS c8 BYPASS hot8 hotb8 chain0_8 chain1_8 chain2_8 chain3_8 chain4_8 VDD VSS encoder_slice
Xrow9 T8 T9 T10 cb10 chain0_10 chain1_10 chain2_10 chain3_10 chain4_10 hot9 VSS VSS hot9 VSS c9 cb9 hot9 hotb9 chain0_9 chain1_9 chain2_9 chain3_9 chain4_9 VDD VSS encoder_slice
Xrow10 T9 T10 T11 cb11 chain0_11 chain1_11 chain2_11 chain3_11 chain4_11 VSS hot10 VSS hot10 VSS c10 cb10 hot10 hotb10 chain0_10 chain1_10 chain2_10 chain3_10 chain4_10 VDD VSS encoder_slice
Xrow11 T10 T11 T12 cb12 chain0_12 chain1_12 chain2_12 chain3_12 chain4_12 hot11 hot11 VSS hot11 VSS c11 cb11 hot11 hotb11 chain0_11 chain1_11 chain2_11 chain3_11 chain4_11 VDD VSS encoder_slice
Xrow12 T11 T12 T13 cb13 chain0_13 chain1_13 chain2_13 chain3_13 chain4_13 VSS VSS hot12 hot12 VSS c12 cb12 hot12 hotb12 chain0_12 chain1_12 chain2_12 chain3_12 chain4_12 VDD VSS encoder_slice
Xrow13 T12 T13 T14 cb14 chain0_14 chain1_14 chain2_14 chain3_14 chain4_14 hot13 VSS hot13 hot13 VSS c13 cb13 hot13 hotb13 chain0_13 chain1_13 chain2_13 chain3_13 chain4_13 VDD VSS encoder_slice
Xrow14 T13 T14 T15 cb15 chain0_15 chain1_15 chain2_15 chain3_15 chain4_15 VSS hot14 hot14 hot14 VSS c14 cb14 hot14 hotb14 chain0_14 chain1_14 chain2_14 chain3_14 chain4_14 VDD VSS encoder_slice
Xrow15 T14 T15 T16 cb16 chain0_16 chain1_16 chain2_16 chain3_16 chain4_16 hot15 hot15 hot15 hot15 VSS c15 cb15 hot15 hotb15 chain0_15 chain1_15 chain2_15 chain3_15 chain4_15 VDD VSS encoder_slice
Xrow16 T15 T16 T17 cb17 chain0_17 chain1_17 chain2_17 chain3_17 chain4_17 VSS VSS VSS VSS hot16 c16 cb16 hot16 hotb16 chain0_16 chain1_16 chain2_16 chain3_16 chain4_16 VDD VSS encoder_slice
Xrow17 T16 T17 T18 cb18 chain0_18 chain1_18 chain2_18 chain3_18 chain4_18 hot17 VSS VSS VSS hot17 c17 cb17 hot17 hotb17 chain0_17 chain1_17 chain2_17 chain3_17 chain4_17 VDD VSS encoder_slice
Xrow18 T17 T18 T19 cb19 chain0_19 chain1_19 chain2_19 chain3_19 chain4_19 VSS hot18 VSS VSS hot18 c18 cb18 hot18 hotb18 chain0_18 chain1_18 chain2_18 chain3_18 chain4_18 VDD VSS encoder_slice
Xrow19 T18 T19 T20 cb20 chain0_20 chain1_20 chain2_20 chain3_20 chain4_20 hot19 hot19 VSS VSS hot19 c19 cb19 hot19 hotb19 chain0_19 chain1_19 chain2_19 chain3_19 chain4_19 VDD VSS encoder_slice
Xrow20 T19 T20 T21 cb21 chain0_21 chain1_21 chain2_21 chain3_21 chain4_21 VSS VSS hot20 VSS hot20 c20 cb20 hot20 hotb20 chain0_20 chain1_20 chain2_20 chain3_20 chain4_20 VDD VSS encoder_slice
Xrow21 T20 T21 T22 cb22 chain0_22 chain1_22 chain2_22 chain3_22 chain4_22 hot21 VSS hot21 VSS hot21 c21 cb21 hot21 hotb21 chain0_21 chain1_21 chain2_21 chain3_21 chain4_21 VDD VSS encoder_slice
Xrow22 T21 T22 T23 cb23 chain0_23 chain1_23 chain2_23 chain3_23 chain4_23 VSS hot22 hot22 VSS hot22 c22 cb22 hot22 hotb22 chain0_22 chain1_22 chain2_22 chain3_22 chain4_22 VDD VSS encoder_slice
Xrow23 T22 T23 T24 cb24 chain0_24 chain1_24 chain2_24 chain3_24 chain4_24 hot23 hot23 hot23 VSS hot23 c23 cb23 hot23 hotb23 chain0_23 chain1_23 chain2_23 chain3_23 chain4_23 VDD VSS encoder_slice
Xrow24 T23 T24 T25 cb25 chain0_25 chain1_25 chain2_25 chain3_25 chain4_25 VSS VSS VSS hot24 hot24 c24 cb24 hot24 hotb24 chain0_24 chain1_24 chain2_24 chain3_24 chain4_24 VDD VSS encoder_slice
Xrow25 T24 T25 T26 cb26 chain0_26 chain1_26 chain2_26 chain3_26 chain4_26 hot25 VSS VSS hot25 hot25 c25 cb25 hot25 hotb25 chain0_25 chain1_25 chain2_25 chain3_25 chain4_25 VDD VSS encoder_slice
Xrow26 T25 T26 T27 cb27 chain0_27 chain1_27 chain2_27 chain3_27 chain4_27 VSS hot26 VSS hot26 hot26 c26 cb26 hot26 hotb26 chain0_26 chain1_26 chain2_26 chain3_26 chain4_26 VDD VSS encoder_slice
Xrow27 T26 T27 T28 cb28 chain0_28 chain1_28 chain2_28 chain3_28 chain4_28 hot27 hot27 VSS hot27 hot27 c27 cb27 hot27 hotb27 chain0_27 chain1_27 chain2_27 chain3_27 chain4_27 VDD VSS encoder_slice
Xrow28 T27 T28 T29 cb29 chain0_29 chain1_29 chain2_29 chain3_29 chain4_29 VSS VSS hot28 hot28 hot28 c28 cb28 hot28 hotb28 chain0_28 chain1_28 chain2_28 chain3_28 chain4_28 VDD VSS encoder_slice
Xrow29 T28 T29 T30 cb30 chain0_30 chain1_30 chain2_30 chain3_30 chain4_30 hot29 VSS hot29 hot29 hot29 c29 cb29 hot29 hotb29 chain0_29 chain1_29 chain2_29 chain3_29 chain4_29 VDD VSS encoder_slice
Xrow30 T29 T30 T31 cb31 chain0_31 chain1_31 chain2_31 chain3_31 chain4_31 VSS hot30 hot30 hot30 hot30 c30 cb30 hot30 hotb30 chain0_30 chain1_30 chain2_30 chain3_30 chain4_30 VDD VSS encoder_slice
Xrow31 T30 T31 VSS VDD VSS VSS VSS VSS VSS hot31 hot31 hot31 hot31 hot31 c31 cb31 hot31 hotb31 chain0_31 chain1_31 chain2_31 chain3_31 chain4_31 VDD VSS encoder_slice

* FLAGS
Xratio c8 cb12 ratiob VDD VSS nand2
Xratio23 ratiob RATIO23 VDD VSS inverter
.ends
