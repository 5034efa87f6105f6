Kick of the comparator bank on VDIV and the taps

* The bank of 31 slices runs in the converter, on its divider, ladder, bias
* cell and clocks, with VIN a quarter LSB above tap 1 and then above tap 31.
* At the operating point PD holds every latch in reset with its switches
* closed, so it is the quiet reference that benches/post/bank.py takes from
* each run. The seventh period after PD falls is judged, once the bias has
* settled and the switches have opened for four periods.

* SUPPLY, REFERENCES AND INPUTS
Vdd vdd 0 {vdd}
Vrefp vrefp 0 1.1
Vrefn vrefn 0 0.3
Vpd pd 0 pwl(0 {vdd} 0.2u {vdd} 0.21u 0)
Vclk clk 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
Vin vin 0 1.65625

Xdut vin vrefp vrefn clk pd code0 code1 code2 code3 code4 bypass ratio23 vdd 0 flash5

* START STATE
* Each slice's SR latch starts at rest with T low. Left to the operating
* point it balances half-way, and its fall in the first nanoseconds lost the
* solution of the bank bench at tt, -40 C, 3.6 V.
.ic v(xdut.t1)=0 v(xdut.t2)=0 v(xdut.t3)=0 v(xdut.t4)=0 v(xdut.t5)=0 v(xdut.t6)=0 v(xdut.t7)=0 v(xdut.t8)=0 v(xdut.t9)=0 v(xdut.t10)=0 v(xdut.t11)=0 v(xdut.t12)=0 v(xdut.t13)=0 v(xdut.t14)=0 v(xdut.t15)=0 v(xdut.t16)=0 v(xdut.t17)=0 v(xdut.t18)=0 v(xdut.t19)=0 v(xdut.t20)=0 v(xdut.t21)=0 v(xdut.t22)=0 v(xdut.t23)=0 v(xdut.t24)=0 v(xdut.t25)=0 v(xdut.t26)=0 v(xdut.t27)=0 v(xdut.t28)=0 v(xdut.t29)=0 v(xdut.t30)=0 v(xdut.t31)=0

* Seven periods, the last judged, and the edge that ends it.
.tran 1n 7.52u

.control
save time v(clk) v(xdut.clkb) v(xdut.trk) v(vdd) v(xdut.vdiv) v(xdut.tap1) v(xdut.tap2) v(xdut.tap3) v(xdut.tap4) v(xdut.tap5) v(xdut.tap6) v(xdut.tap7) v(xdut.tap8) v(xdut.tap9) v(xdut.tap10) v(xdut.tap11) v(xdut.tap12) v(xdut.tap13) v(xdut.tap14) v(xdut.tap15) v(xdut.tap16) v(xdut.tap17) v(xdut.tap18) v(xdut.tap19) v(xdut.tap20) v(xdut.tap21) v(xdut.tap22) v(xdut.tap23) v(xdut.tap24) v(xdut.tap25) v(xdut.tap26) v(xdut.tap27) v(xdut.tap28) v(xdut.tap29) v(xdut.tap30) v(xdut.tap31)
run
wrdata bank_tap1.txt v(clk) v(vdd) v(xdut.vdiv) v(xdut.tap1) v(xdut.clkb) v(xdut.trk)
wrdata guard_tap1.txt v(vdd) v(xdut.vdiv) v(xdut.tap1) v(xdut.tap2) v(xdut.tap3) v(xdut.tap4) v(xdut.tap5) v(xdut.tap6) v(xdut.tap7) v(xdut.tap8) v(xdut.tap9) v(xdut.tap10) v(xdut.tap11) v(xdut.tap12) v(xdut.tap13) v(xdut.tap14) v(xdut.tap15) v(xdut.tap16) v(xdut.tap17) v(xdut.tap18) v(xdut.tap19) v(xdut.tap20) v(xdut.tap21) v(xdut.tap22) v(xdut.tap23) v(xdut.tap24) v(xdut.tap25) v(xdut.tap26) v(xdut.tap27) v(xdut.tap28) v(xdut.tap29) v(xdut.tap30) v(xdut.tap31)
reset
alter vin dc = 5.40625
run
wrdata bank_tap31.txt v(clk) v(vdd) v(xdut.vdiv) v(xdut.tap31) v(xdut.clkb) v(xdut.trk)
wrdata guard_tap31.txt v(vdd) v(xdut.vdiv) v(xdut.tap1) v(xdut.tap2) v(xdut.tap3) v(xdut.tap4) v(xdut.tap5) v(xdut.tap6) v(xdut.tap7) v(xdut.tap8) v(xdut.tap9) v(xdut.tap10) v(xdut.tap11) v(xdut.tap12) v(xdut.tap13) v(xdut.tap14) v(xdut.tap15) v(xdut.tap16) v(xdut.tap17) v(xdut.tap18) v(xdut.tap19) v(xdut.tap20) v(xdut.tap21) v(xdut.tap22) v(xdut.tap23) v(xdut.tap24) v(xdut.tap25) v(xdut.tap26) v(xdut.tap27) v(xdut.tap28) v(xdut.tap29) v(xdut.tap30) v(xdut.tap31)
.endc
.end
