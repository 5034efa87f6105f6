Power-on and dips of VDD on the reduced deck, PD low

* The reduced deck holds the bias, the control logic with its power-on
* reset and the output registers. VIN is at 5.5 V, where the right output
* is CODE 31 with both flags low. The registers' inputs show code 7, with
* BYPASS high, until a tail copy carries 0.4 uA and VDD is above 2.3 V, as
* the comparators would, and code 31 after. Comparator 31 still decides at
* 2.2 V at ss and -40 C. An output other than the safe state then shows a
* force that comes off too early.

* VDD rises from 0 V to the point's VDD in ramp. 11 us later, once the
* wake-up count has run out, it falls to low in 1 us, stays there for 10 us
* and comes back in 1 us. A low of 3.0 V, the least VDD that the converter
* runs at, must not assert the reset.
* Gear with steps of at most 10 ns. With the trapezoidal rule and 50 ns the
* bias cell fell back to zero current after its start-up kick at ss and
* -40 C, and with Gear and 50 ns a flag register flipped on a rising clock
* edge at ff and -40 C. Neither showed with steps of 1 ns or 10 ns.
.option method=gear
.param ramp = 1u
.param low = 3.0
Vdd vdd 0 pwl(0 0 {ramp} {vdd} {ramp + 11u} {vdd} {ramp + 12u} {low} {ramp + 22u} {low} {ramp + 23u} {vdd})
.tran 10n {ramp + 40u} 0 10n

* CLOCK AND INPUTS
Vshape shape 0 pulse(0 1 0.5u 5n 5n 495n 1u)
Bclk clk 0 V = v(vdd) * v(shape)
Vpd pd 0 0
Vrefp vrefp 0 1.1

* BIAS AND TAILS
* One tail copy into 0.5 V, and the gates of 30 more on VBP and VBC.
Xbias biaspd vbp vbc vdd 0 bias
Xtail_source tail_mid vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 m=2
Xtail_cascode tail_drain vbc tail_mid vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 m=2
Vtail tail_drain tail_sink 0
Vhold tail_sink 0 0.5
Xload_source load_mid vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 m=60
Xload_cascode load_drain vbc load_mid vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 m=60
Vload load_drain 0 0.5

* REGISTER INPUTS
* Smooth steps, because a hard step held ngspice's time step near 1 ns.
Bup up 0 V = v(vdd) * 0.25 * (1 + tanh((i(vtail) - 0.4u) / 20n)) * (1 + tanh((v(vdd) - 2.3) / 10m))
Bupn upn 0 V = v(vdd) - v(up)
Xcontrol clk pd vrefp clkb trk trkb ck biaspd forceb por vdd 0 control
Xoutputs vdd vdd vdd up up upn 0 ck forceb code0 code1 code2 code3 code4 bypass ratio23 vdd 0 outputs

.control
save time v(vdd) v(code0) v(code1) v(code2) v(code3) v(code4) v(bypass) v(ratio23) v(por)
run
linearize
wrdata outputs.txt v(vdd) v(code0) v(code1) v(code2) v(code3) v(code4) v(bypass) v(ratio23) v(por)
.endc
.end
