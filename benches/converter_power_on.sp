Power-on of the whole flash5 schematic, PD low and VIN at 5.5 V

* At 5.5 V the right output is CODE 31 with both flags low, the safe state
* itself, so benches/post/power_on.py counts every sample above 1.5 V of VDD
* that shows anything else.
* A ramp of 1 us runs from 0 V to the point's VDD and holds it past the
* wake-up count. A ramp of 1 ms is simulated over its last 30 us only,
* from 2.81 V, 50 to 70 mV below the release levels of the detector at every
* point. Its operating point sits at 2.5 V, below the assert level, so the
* reset starts asserted as it would on the slow ramp, and VDD reaches 2.81 V
* in 0.5 us.
.option method=gear
.param ramp = 1u
.param top = {vdd}
.param tail = {ramp > 10u ? 1 : 0}
.param begin = {tail ? 2.5 : 0}
.param knee_time = {tail ? 0.5u : ramp}
.param knee = {tail ? 2.81 : top}
.param stop_time = {tail ? 30.5u : 12u}
.param stop_level = {tail ? 2.81 + 30u * top / ramp : top}
Vdd vdd 0 pwl(0 {begin} {knee_time} {knee} {stop_time} {stop_level})
.tran 10n {stop_time} 0 10n

* CLOCK AND INPUTS
* CLK follows VDD, as the system clock would.
Vshape shape 0 pulse(0 1 0.5u 2n 2n 498n 1u)
Bclk clk 0 V = v(vdd) * v(shape)
Vpd pd 0 0
Vin vin 0 5.5
Vrefp vrefp 0 1.1
Vrefn vrefn 0 0.3

Xdut vin vrefp vrefn clk pd code0 code1 code2 code3 code4 bypass ratio23 vdd 0 flash5

.control
save time v(code0) v(code1) v(code2) v(code3) v(code4) v(bypass) v(ratio23) v(xdut.por) v(vdd) v(xdut.vdiv) v(xdut.tap1) v(xdut.tap2) v(xdut.tap3) v(xdut.tap4) v(xdut.tap5) v(xdut.tap6) v(xdut.tap7) v(xdut.tap8) v(xdut.tap9) v(xdut.tap10) v(xdut.tap11) v(xdut.tap12) v(xdut.tap13) v(xdut.tap14) v(xdut.tap15) v(xdut.tap16) v(xdut.tap17) v(xdut.tap18) v(xdut.tap19) v(xdut.tap20) v(xdut.tap21) v(xdut.tap22) v(xdut.tap23) v(xdut.tap24) v(xdut.tap25) v(xdut.tap26) v(xdut.tap27) v(xdut.tap28) v(xdut.tap29) v(xdut.tap30) v(xdut.tap31)
run
wrdata guard.txt v(vdd) v(xdut.vdiv) v(xdut.tap1) v(xdut.tap2) v(xdut.tap3) v(xdut.tap4) v(xdut.tap5) v(xdut.tap6) v(xdut.tap7) v(xdut.tap8) v(xdut.tap9) v(xdut.tap10) v(xdut.tap11) v(xdut.tap12) v(xdut.tap13) v(xdut.tap14) v(xdut.tap15) v(xdut.tap16) v(xdut.tap17) v(xdut.tap18) v(xdut.tap19) v(xdut.tap20) v(xdut.tap21) v(xdut.tap22) v(xdut.tap23) v(xdut.tap24) v(xdut.tap25) v(xdut.tap26) v(xdut.tap27) v(xdut.tap28) v(xdut.tap29) v(xdut.tap30) v(xdut.tap31)
linearize
wrdata outputs.txt v(vdd) v(code0) v(code1) v(code2) v(code3) v(code4) v(bypass) v(ratio23) v(xdut.por)
.endc
.end
