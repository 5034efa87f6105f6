.subckt bias PD VBP VBC VDD VSS

* CORE
* The ratio device sits in its own n-well tied to its source, as the preamp
* pair does, so that the slope factor n of the law is the pair's.
Xunit unit_drain pgate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 m=8
Xunit_cascode pgate VBC unit_drain VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 m=4
Xratio ratio_drain pgate degenerate degenerate sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 m=64
Xratio_cascode ngate VBC ratio_drain VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 m=4
Xresistor VDD degenerate VSS sky130_fd_pr__res_xhigh_po_0p69 l=32.6

* nmos mirror
Xsink pgate ngate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8
Xdiode ngate ngate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8

* REFERENCE LEG
* The four output units of the mirror pull the start-up's sense node up
* once the leg runs, and carry no current when it sits at VDD.
Xreference VBP sense VBC VDD VDD mirror_p_w8_l4_n4
Xreference_sink VBP ngate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8

* cascode bias
Xcascode_bias VBC VBC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8
Xcascode_sink VBC ngate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8

* START-UP
* The hold stack must stay weaker than the four output units at every
* corner, or sense never rises and the kick stays on.
Xhold sense start hold1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20
Xhold1 hold1 start hold2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20
Xhold2 hold2 start hold3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20
Xhold3 hold3 start VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20
Xrearm sense PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1

* NOR of sense and PD
Xnor_enable stack PD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
Xnor_sense start sense stack VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
Xnor_sense_pull start sense VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2
Xnor_pd_pull start PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1

* kick into the nmos diode
Xkick ngate sense stack VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8

* During a 1 us VDD ramp sense follows VDD through its coupling and the
* latch comes up released with the core off. These two capacitors hold
* sense low and start high until the latch has gain.
Xsense_capacitor VSS sense VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8
Xstart_capacitor VDD start VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4

* POWER-DOWN
Xenable_up enable PD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1
Xenable_down enable PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1
Xoff_pgate pgate enable VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1
Xoff_ngate ngate PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1
Xoff_vbp VBP enable VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1
Xoff_vbc VBC enable VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1
.ends
