Power-down mode of flash5, PD edges at three phases of CLK

* Written by benches/post/pdmode.py. Run `python3 benches/post/pdmode.py --deck` after a change.
* VIN sits at the centres of codes 5 and 10, whose flags differ from the
* safe state. PD rises and falls at three phases of CLK, and after each
* fall the wake-up count runs out before the outputs carry codes again.
.option method=gear

* SUPPLY, REFERENCES AND INPUTS
Vdd vdd 0 {vdd}
Vrefp vrefp 0 1.1
Vrefn vrefn 0 0.3
Vclk clk 0 pwl(0 0 4.990000e-07 0 5.010000e-07 {vdd} 9.990000e-07 {vdd} 1.001000e-06 0 1.499000e-06 0 1.501000e-06 {vdd} 1.999000e-06 {vdd} 2.001000e-06 0 2.499000e-06 0 2.501000e-06 {vdd} 2.999000e-06 {vdd} 3.001000e-06 0 3.499000e-06 0 3.501000e-06 {vdd} 3.999000e-06 {vdd} 4.001000e-06 0 4.499000e-06 0 4.501000e-06 {vdd} 4.999000e-06 {vdd} 5.001000e-06 0 5.499000e-06 0 5.501000e-06 {vdd} 5.999000e-06 {vdd} 6.001000e-06 0 6.499000e-06 0 6.501000e-06 {vdd} 6.999000e-06 {vdd} 7.001000e-06 0 7.499000e-06 0 7.501000e-06 {vdd} 7.999000e-06 {vdd} 8.001000e-06 0 8.499000e-06 0 8.501000e-06 {vdd} 8.999000e-06 {vdd} 9.001000e-06 0 9.499000e-06 0 9.501000e-06 {vdd} 9.999000e-06 {vdd} 1.000100e-05 0 1.049900e-05 0 1.050100e-05 {vdd} 1.099900e-05 {vdd} 1.100100e-05 0 1.149900e-05 0 1.150100e-05 {vdd} 1.199900e-05 {vdd} 1.200100e-05 0 1.249900e-05 0 1.250100e-05 {vdd} 1.299900e-05 {vdd} 1.300100e-05 0 1.349900e-05 0 1.350100e-05 {vdd} 1.399900e-05 {vdd} 1.400100e-05 0 1.449900e-05 0 1.450100e-05 {vdd} 1.499900e-05 {vdd} 1.500100e-05 0 1.549900e-05 0 1.550100e-05 {vdd} 1.599900e-05 {vdd} 1.600100e-05 0 1.649900e-05 0 1.650100e-05 {vdd} 1.699900e-05 {vdd} 1.700100e-05 0 1.749900e-05 0 1.750100e-05 {vdd} 1.799900e-05 {vdd} 1.800100e-05 0 1.849900e-05 0 1.850100e-05 {vdd} 1.899900e-05 {vdd} 1.900100e-05 0 1.949900e-05 0 1.950100e-05 {vdd} 1.999900e-05 {vdd} 2.000100e-05 0 2.049900e-05 0 2.050100e-05 {vdd} 2.099900e-05 {vdd} 2.100100e-05 0 2.149900e-05 0 2.150100e-05 {vdd} 2.199900e-05 {vdd} 2.200100e-05 0 2.249900e-05 0 2.250100e-05 {vdd} 2.299900e-05 {vdd} 2.300100e-05 0 2.349900e-05 0 2.350100e-05 {vdd} 2.399900e-05 {vdd} 2.400100e-05 0 2.449900e-05 0 2.450100e-05 {vdd} 2.499900e-05 {vdd} 2.500100e-05 0 2.549900e-05 0 2.550100e-05 {vdd} 2.599900e-05 {vdd} 2.600100e-05 0 2.649900e-05 0 2.650100e-05 {vdd} 2.699900e-05 {vdd} 2.700100e-05 0 2.749900e-05 0 2.750100e-05 {vdd} 2.799900e-05 {vdd} 2.800100e-05 0 2.849900e-05 0 2.850100e-05 {vdd} 2.899900e-05 {vdd} 2.900100e-05 0 2.949900e-05 0 2.950100e-05 {vdd} 2.999900e-05 {vdd} 3.000100e-05 0 3.049900e-05 0 3.050100e-05 {vdd} 3.099900e-05 {vdd} 3.100100e-05 0)
Vpd pd 0 pwl(0 {vdd} 5.040000e-07 {vdd} 5.060000e-07 0 9.004000e-06 0 9.006000e-06 {vdd} 1.100400e-05 {vdd} 1.100600e-05 0 1.947400e-05 0 1.947600e-05 {vdd} 2.147400e-05 {vdd} 2.147600e-05 0 2.850400e-05 0 2.850600e-05 {vdd})
Vin vin 0 pwl(0 2.187500 3.518000e-06 2.187500 3.520000e-06 2.812500 1.351800e-05 2.812500 1.352000e-05 2.187500 2.351800e-05 2.187500 2.352000e-05 2.812500)

Xdut vin vrefp vrefn clk pd code0 code1 code2 code3 code4 bypass ratio23 vdd 0 flash5

* START STATE
* Each slice's SR latch starts at rest with T low. Left to the operating
* point it balances half-way, and its fall in the first nanoseconds lost the
* solution of the bank bench at tt, -40 C, 3.6 V.
.ic v(xdut.t1)=0 v(xdut.t2)=0 v(xdut.t3)=0 v(xdut.t4)=0 v(xdut.t5)=0 v(xdut.t6)=0 v(xdut.t7)=0 v(xdut.t8)=0 v(xdut.t9)=0 v(xdut.t10)=0 v(xdut.t11)=0 v(xdut.t12)=0 v(xdut.t13)=0 v(xdut.t14)=0 v(xdut.t15)=0 v(xdut.t16)=0 v(xdut.t17)=0 v(xdut.t18)=0 v(xdut.t19)=0 v(xdut.t20)=0 v(xdut.t21)=0 v(xdut.t22)=0 v(xdut.t23)=0 v(xdut.t24)=0 v(xdut.t25)=0 v(xdut.t26)=0 v(xdut.t27)=0 v(xdut.t28)=0 v(xdut.t29)=0 v(xdut.t30)=0 v(xdut.t31)=0

* The step is held to 2 ns. At 12.5 ns the run at tt, -40 C, 3.6 V lost
* the solution at 8.04 us, and at 2 ns it ran through that point.
.tran 2n 3.0500e-05 0 2n

.control
save time v(code0) v(code1) v(code2) v(code3) v(code4) v(bypass) v(ratio23) v(vdd) v(xdut.vdiv) v(xdut.tap1) v(xdut.tap2) v(xdut.tap3) v(xdut.tap4) v(xdut.tap5) v(xdut.tap6) v(xdut.tap7) v(xdut.tap8) v(xdut.tap9) v(xdut.tap10) v(xdut.tap11) v(xdut.tap12) v(xdut.tap13) v(xdut.tap14) v(xdut.tap15) v(xdut.tap16) v(xdut.tap17) v(xdut.tap18) v(xdut.tap19) v(xdut.tap20) v(xdut.tap21) v(xdut.tap22) v(xdut.tap23) v(xdut.tap24) v(xdut.tap25) v(xdut.tap26) v(xdut.tap27) v(xdut.tap28) v(xdut.tap29) v(xdut.tap30) v(xdut.tap31)
run
wrdata guard.txt v(vdd) v(xdut.vdiv) v(xdut.tap1) v(xdut.tap2) v(xdut.tap3) v(xdut.tap4) v(xdut.tap5) v(xdut.tap6) v(xdut.tap7) v(xdut.tap8) v(xdut.tap9) v(xdut.tap10) v(xdut.tap11) v(xdut.tap12) v(xdut.tap13) v(xdut.tap14) v(xdut.tap15) v(xdut.tap16) v(xdut.tap17) v(xdut.tap18) v(xdut.tap19) v(xdut.tap20) v(xdut.tap21) v(xdut.tap22) v(xdut.tap23) v(xdut.tap24) v(xdut.tap25) v(xdut.tap26) v(xdut.tap27) v(xdut.tap28) v(xdut.tap29) v(xdut.tap30) v(xdut.tap31)
wrdata pdmode.txt v(code0) v(code1) v(code2) v(code3) v(code4) v(bypass) v(ratio23) v(vdd)
.endc
.end
