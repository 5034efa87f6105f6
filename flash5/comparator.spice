* One comparator slice of flash5. Q rises on the decision that INP is above
* INN and holds through reset and power-down. The latch evaluates while CLKB
* is low, and the switches to its inputs are closed while TRK is high. VBP
* and VBC bias the tail source and its cascode.
* Sizes follow flash5/sizing.param, and tests/test_comparator.py holds them equal.
.subckt comparator INP INN CLKB TRK TRKB VBP VBC Q QB VDD VSS

* PREAMP
Xsource mid VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 m=2
Xcascode tail VBC mid VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 m=2
Xpair outa outb INP INN tail tail abba_p_w2p5_l6_u4
Xloada outa VSS VSS sky130_fd_pr__res_xhigh_po_0p69 l=317
Xloadb outb VSS VSS sky130_fd_pr__res_xhigh_po_0p69 l=317

* TAIL CAPACITOR
* The pair's n-well sits on its common source, so a fast step on outa and
* outb reaches VDIV through the common source as well as the gates. The
* capacitor holds the common source through a nanosecond step, and is small
* enough that the tail current still slews it across the full input range
* in a quarter of a period.
Xtailcap tail VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* INPUT SWITCHES
* The latch's gates hang on the preamp only while TRK is high. TRK falls
* before CLKB does and rises after the latch is back in reset, so the
* latch's kick stays on ina and inb. Each half-width dummy, shorted and
* driven by TRKB, takes back the charge that its switch throws on one side.
Xswitcha outa TRK ina VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5
Xswitchb outb TRK inb VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5
Xdummya outa TRKB outa VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
Xdummyb outb TRKB outb VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
Xdummyina ina TRKB ina VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
Xdummyinb inb TRKB inb VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5

* LATCH
* A higher INP starves side A, so inb rises above ina.
Xlatch inb ina up down CLKB VDD VSS latch

* SR LATCH
* Both NAND inputs sit high while the latch resets its outputs to VSS.
Xsetbar up set_n VDD VSS inverter
Xresetbar down reset_n VDD VSS inverter
Xq set_n QB Q VDD VSS nand2
Xqb reset_n Q QB VDD VSS nand2
.ends
