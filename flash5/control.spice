* Control logic of flash5. PD is retimed at the CLK pin by a latch that is
* open while CLK is low, so the retimed PDR changes only in the low phase and
* gates the clock without a glitch. FORCEB holds the output registers in the
* safe state while PD is high, while the power-on reset asserts and until
* the wake-up counter has seen its falling edges after both have gone.
.subckt control CLK PD VREFP CLKB TRK TRKB CK BIASPD FORCEB POR VDD VSS

* PD LATCH
Xclockn CLK clockn VDD VSS inverter
Xpdn PD pdn VDD VSS inverter
Xset PD clockn setn VDD VSS nand2
Xreset pdn clockn resetn VDD VSS nand2
Xheld setn pdrn PDR VDD VSS nand2
Xheldn resetn PDR pdrn VDD VSS nand2

* CLOCK GATE AND BUFFERS
* The gated clock is CLK while PDR is low. CLKB holds every latch in reset
* otherwise, and the four inverters in parallel drive the 31 latches.
Xgate clockn PDR gated VDD VSS nor2
Xearly gated early VDD VSS inverter

* TRACK DELAY
* The slices' input switches open on TRK before the latches leave reset and
* close only once the latches are back in reset, so the latches never kick
* the preamp outputs. The RC stage sets both margins at about 20 ns, because
* a chain of inverters gives under 2 ns at ff and the latch's reset devices
* take about 3 ns to clear its inner nodes.
Xdelay1 early delayn VDD VSS inverter
Xdelay_r delayn delayrc VSS sky130_fd_pr__res_xhigh_po_0p35 l=100
Xdelay_c VSS delayrc VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
Xdelay2 delayrc late VDD VSS inverter

* TRACK CLOCKS
* TRK is high while early and late are both high, and throughout the first
* three periods of the wake-up count. The bias overshoots as it starts and
* drives the preamp outputs close to VDD, so the switches stay closed until
* it has settled; the first opening and closing in that state shared 2.8 V
* between outa and the latch input, a step the ramp bench's 50 ns solver
* limit lost at tt, -40 C, 3.6 V.
Xtrackn early late trackn VDD VSS nand2
Xtrackx trackn stage3 trackx VDD VSS nand2

* TRK AND TRKB DRIVERS
* Each dummy takes back its switch's charge only while both edges overlap.
* TRKB taken from TRK by one more inverter led it by up to 1.3 ns and left
* 12 mV on VDIV at tt, 125 C, 3.6 V. TRKB therefore passes a transmission
* gate sized as the inverter where TRK passes an inverter, so both paths
* have two stages and the edges cross within 0.25 ns.
Xtrackf trackx trackf VDD VSS inverter
Xtrack1 trackf TRK VDD VSS inverter
Xtrack2 trackf TRK VDD VSS inverter
Xpassn trackx VDD trackp VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8
Xpassp trackx VSS trackp VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.8
Xtrackb1 trackp TRKB VDD VSS inverter
Xtrackb2 trackp TRKB VDD VSS inverter

* LATCH CLOCK
* CLKB is low only while early and late are both low.
Xlatchn early late latchn VDD VSS nor2
Xclkb1 latchn CLKB VDD VSS inverter
Xclkb2 latchn CLKB VDD VSS inverter
Xclkb3 latchn CLKB VDD VSS inverter
Xclkb4 latchn CLKB VDD VSS inverter
Xck1 CLKB CK VDD VSS inverter
Xck2 CLKB CK VDD VSS inverter

* POWER-ON RESET
Xpor VREFP POR VDD VSS por

* BIAS SWITCH
* The power-on reset also holds the bias off, so that the bias always
* starts from zero at a VDD above release, as its start-up leg expects.
Xbiasn PDR POR biasn VDD VSS nor2
Xbiaspd biasn BIASPD VDD VSS inverter

* WAKE-UP COUNTER
* A shift register of ones, cleared by PD, PDR and the power-on reset. Its
* last stage rises on the sixth falling edge after all three have cleared,
* so the seventh takes the first real code.
Xquiet PD POR quiet VDD VSS nor2
Xloud quiet loud VDD VSS inverter
Xcountn loud PDR countn VDD VSS nor2
Xstage1 VDD CK VDD countn stage1 VDD VSS dff
Xstage2 stage1 CK VDD countn stage2 VDD VSS dff
Xstage3 stage2 CK VDD countn stage3 VDD VSS dff
Xstage4 stage3 CK VDD countn stage4 VDD VSS dff
Xstage5 stage4 CK VDD countn stage5 VDD VSS dff
Xstage6 stage5 CK VDD countn done VDD VSS dff

* FORCE
Xready quiet done readyn VDD VSS nand2
Xforce1 readyn FORCEB VDD VSS inverter
Xforce2 readyn FORCEB VDD VSS inverter
.ends

* Output registers. CODE is forced to 31 through SN and both flags to 0
* through RN while FORCEB is low.
.subckt outputs D0 D1 D2 D3 D4 BYPASSD RATIO23D CK FORCEB CODE0 CODE1 CODE2 CODE3 CODE4 BYPASS RATIO23 VDD VSS
Xcode0 D0 CK FORCEB VDD CODE0 VDD VSS dff
Xcode1 D1 CK FORCEB VDD CODE1 VDD VSS dff
Xcode2 D2 CK FORCEB VDD CODE2 VDD VSS dff
Xcode3 D3 CK FORCEB VDD CODE3 VDD VSS dff
Xcode4 D4 CK FORCEB VDD CODE4 VDD VSS dff
Xbypass BYPASSD CK VDD FORCEB BYPASS VDD VSS dff
Xratio23 RATIO23D CK VDD FORCEB RATIO23 VDD VSS dff
.ends

* Power-on reset. POR is high while VDD is below its release level or
* VREFP is missing. The divider sets S to 5/13 of VDD while POR is high and
* to 16/40 once it falls, so VDD must rise past 13/5 VREFP to release and
* fall below 5/2 VREFP to assert.
.subckt por VREFP POR VDD VSS

* DIVIDER
* One body for each section. The kit gives each body two heads of about
* 110 ohms, under 50 parts per million of either long section, so the
* ratio is that of the lengths, 8 : 5 : 1/3.
Xtop VDD sense VSS sky130_fd_pr__res_xhigh_po_0p35 l=2000
Xlow sense foot VSS sky130_fd_pr__res_xhigh_po_0p35 l=1250
Xfoot foot VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=83.33

* COMPENSATION
* Capacitors in the inverse ratio of the resistors, 5 : 8 equal MIM units,
* let S follow a fast change of VDD at once. The resistors alone lag by
* about 0.5 us, in which a dip at 1 V/us takes VDD from the assert level to
* where the comparators fail. MOS capacitors were tried first, and their
* ratio moved with VDD so that S crept for 10 us after a ramp.
Xtop_cap1 sense VDD sky130_fd_pr__cap_mim_m3_1 w=8 l=8
Xtop_cap2 sense VDD sky130_fd_pr__cap_mim_m3_1 w=8 l=8
Xtop_cap3 sense VDD sky130_fd_pr__cap_mim_m3_1 w=8 l=8
Xtop_cap4 sense VDD sky130_fd_pr__cap_mim_m3_1 w=8 l=8
Xtop_cap5 sense VDD sky130_fd_pr__cap_mim_m3_1 w=8 l=8
Xlow_cap1 sense VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8
Xlow_cap2 sense VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8
Xlow_cap3 sense VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8
Xlow_cap4 sense VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8
Xlow_cap5 sense VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8
Xlow_cap6 sense VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8
Xlow_cap7 sense VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8
Xlow_cap8 sense VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* HYSTERESIS
Xshort foot POR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1

* COMPARATOR
* An nmos pair against VREFP with a resistor tail. The VREFP side conducts
* whenever VREFP is present, so OUT is pulled low at any VDD below the trip,
* down to where the logic stops working.
Xsense mirror sense tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
Xreference out VREFP tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
Xtail tail VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=750
Xdiode mirror mirror VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
Xcopy out mirror VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2

* VREFP PRESENT
* A quarter copy of the sense current holds PRESENTN high unless VREFP
* turns the nmos on.
Xpresent presentn VREFP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
Xpull presentn mirror VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=2

* OUTPUT
Xout out outn VDD VSS inverter
Xgood outn good VDD VSS inverter
Xpresence presentn present VDD VSS inverter
Xpor good present POR VDD VSS nand2
.ends
