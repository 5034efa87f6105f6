Speed of flash5 on a step pattern at four clock rates

* Written by benches/post/speed.py. Run `python3 benches/post/speed.py --deck` after a change.
* VIN steps to the centre of each code of the pattern just after a rising
* edge, so VDIV settles through the divider for one period. The pattern
* runs at 1.0, 1.5, 2.0 and 3.0 MS/s after the wake-up count, and each
* registered code is read just ahead of the next rising edge.

* SUPPLY, REFERENCES AND CLOCK
Vdd vdd 0 {vdd}
Vrefp vrefp 0 1.1
Vrefn vrefn 0 0.3
Vpd pd 0 pwl(0 {vdd} 0.2u {vdd} 0.21u 0)
Vclk clk 0 pwl(0 0 4.990000e-07 0 5.010000e-07 {vdd} 9.990000e-07 {vdd} 1.001000e-06 0 1.499000e-06 0 1.501000e-06 {vdd} 1.999000e-06 {vdd} 2.001000e-06 0 2.499000e-06 0 2.501000e-06 {vdd} 2.999000e-06 {vdd} 3.001000e-06 0 3.499000e-06 0 3.501000e-06 {vdd} 3.999000e-06 {vdd} 4.001000e-06 0 4.499000e-06 0 4.501000e-06 {vdd} 4.999000e-06 {vdd} 5.001000e-06 0 5.499000e-06 0 5.501000e-06 {vdd} 5.999000e-06 {vdd} 6.001000e-06 0 6.499000e-06 0 6.501000e-06 {vdd} 6.999000e-06 {vdd} 7.001000e-06 0 7.499000e-06 0 7.501000e-06 {vdd} 7.999000e-06 {vdd} 8.001000e-06 0 8.499000e-06 0 8.501000e-06 {vdd} 8.999000e-06 {vdd} 9.001000e-06 0 9.499000e-06 0 9.501000e-06 {vdd} 9.999000e-06 {vdd} 1.000100e-05 0 1.049900e-05 0 1.050100e-05 {vdd} 1.099900e-05 {vdd} 1.100100e-05 0 1.149900e-05 0 1.150100e-05 {vdd} 1.199900e-05 {vdd} 1.200100e-05 0 1.249900e-05 0 1.250100e-05 {vdd} 1.299900e-05 {vdd} 1.300100e-05 0 1.349900e-05 0 1.350100e-05 {vdd} 1.399900e-05 {vdd} 1.400100e-05 0 1.449900e-05 0 1.450100e-05 {vdd} 1.483233e-05 {vdd} 1.483433e-05 0 1.516567e-05 0 1.516767e-05 {vdd} 1.549900e-05 {vdd} 1.550100e-05 0 1.583233e-05 0 1.583433e-05 {vdd} 1.616567e-05 {vdd} 1.616767e-05 0 1.649900e-05 0 1.650100e-05 {vdd} 1.683233e-05 {vdd} 1.683433e-05 0 1.716567e-05 0 1.716767e-05 {vdd} 1.749900e-05 {vdd} 1.750100e-05 0 1.783233e-05 0 1.783433e-05 {vdd} 1.816567e-05 {vdd} 1.816767e-05 0 1.849900e-05 0 1.850100e-05 {vdd} 1.883233e-05 {vdd} 1.883433e-05 0 1.916567e-05 0 1.916767e-05 {vdd} 1.949900e-05 {vdd} 1.950100e-05 0 1.983233e-05 0 1.983433e-05 {vdd} 2.008233e-05 {vdd} 2.008433e-05 0 2.033233e-05 0 2.033433e-05 {vdd} 2.058233e-05 {vdd} 2.058433e-05 0 2.083233e-05 0 2.083433e-05 {vdd} 2.108233e-05 {vdd} 2.108433e-05 0 2.133233e-05 0 2.133433e-05 {vdd} 2.158233e-05 {vdd} 2.158433e-05 0 2.183233e-05 0 2.183433e-05 {vdd} 2.208233e-05 {vdd} 2.208433e-05 0 2.233233e-05 0 2.233433e-05 {vdd} 2.258233e-05 {vdd} 2.258433e-05 0 2.283233e-05 0 2.283433e-05 {vdd} 2.308233e-05 {vdd} 2.308433e-05 0 2.333233e-05 0 2.333433e-05 {vdd} 2.358233e-05 {vdd} 2.358433e-05 0 2.383233e-05 0 2.383433e-05 {vdd} 2.399900e-05 {vdd} 2.400100e-05 0 2.416567e-05 0 2.416767e-05 {vdd} 2.433233e-05 {vdd} 2.433433e-05 0 2.449900e-05 0 2.450100e-05 {vdd} 2.466567e-05 {vdd} 2.466767e-05 0 2.483233e-05 0 2.483433e-05 {vdd} 2.499900e-05 {vdd} 2.500100e-05 0 2.516567e-05 0 2.516767e-05 {vdd} 2.533233e-05 {vdd} 2.533433e-05 0 2.549900e-05 0 2.550100e-05 {vdd} 2.566567e-05 {vdd} 2.566767e-05 0 2.583233e-05 0 2.583433e-05 {vdd} 2.599900e-05 {vdd} 2.600100e-05 0 2.616567e-05 0 2.616767e-05 {vdd} 2.633233e-05 {vdd} 2.633433e-05 0 2.649900e-05 0 2.650100e-05 {vdd} 2.666567e-05 {vdd} 2.666767e-05 0 2.683233e-05 0 2.683433e-05 {vdd} 2.733233e-05 {vdd} 2.733433e-05 0)
Vin vin 0 pwl(0 3.562500 6.518000e-06 3.562500 6.520000e-06 1.687500 7.518000e-06 1.687500 7.520000e-06 5.312500 8.518000e-06 5.312500 8.520000e-06 2.562500 9.518000e-06 2.562500 9.520000e-06 4.437500 1.051800e-05 4.437500 1.052000e-05 3.062500 1.151800e-05 3.062500 1.152000e-05 1.937500 1.251800e-05 1.937500 1.252000e-05 4.937500 1.351800e-05 4.937500 1.352000e-05 3.562500 1.451800e-05 3.562500 1.452000e-05 1.687500 1.518467e-05 1.687500 1.518667e-05 5.312500 1.585133e-05 5.312500 1.585333e-05 2.562500 1.651800e-05 2.562500 1.652000e-05 4.437500 1.718467e-05 4.437500 1.718667e-05 3.062500 1.785133e-05 3.062500 1.785333e-05 1.937500 1.851800e-05 1.937500 1.852000e-05 4.937500 1.918467e-05 4.937500 1.918667e-05 3.562500 1.985133e-05 3.562500 1.985333e-05 1.687500 2.035133e-05 1.687500 2.035333e-05 5.312500 2.085133e-05 5.312500 2.085333e-05 2.562500 2.135133e-05 2.562500 2.135333e-05 4.437500 2.185133e-05 4.437500 2.185333e-05 3.062500 2.235133e-05 3.062500 2.235333e-05 1.937500 2.285133e-05 1.937500 2.285333e-05 4.937500 2.335133e-05 4.937500 2.335333e-05 3.562500 2.385133e-05 3.562500 2.385333e-05 1.687500 2.418467e-05 1.687500 2.418667e-05 5.312500 2.451800e-05 5.312500 2.452000e-05 2.562500 2.485133e-05 2.562500 2.485333e-05 4.437500 2.518467e-05 4.437500 2.518667e-05 3.062500 2.551800e-05 3.062500 2.552000e-05 1.937500 2.585133e-05 1.937500 2.585333e-05 4.937500 2.618467e-05 4.937500 2.618667e-05 3.562500)

Xdut vin vrefp vrefn clk pd code0 code1 code2 code3 code4 bypass ratio23 vdd 0 flash5

* START STATE
* Each slice's SR latch starts at rest with T low. Left to the operating
* point it balances half-way, and its fall in the first nanoseconds lost the
* solution of the bank bench at tt, -40 C, 3.6 V.
.ic v(xdut.t1)=0 v(xdut.t2)=0 v(xdut.t3)=0 v(xdut.t4)=0 v(xdut.t5)=0 v(xdut.t6)=0 v(xdut.t7)=0 v(xdut.t8)=0 v(xdut.t9)=0 v(xdut.t10)=0 v(xdut.t11)=0 v(xdut.t12)=0 v(xdut.t13)=0 v(xdut.t14)=0 v(xdut.t15)=0 v(xdut.t16)=0 v(xdut.t17)=0 v(xdut.t18)=0 v(xdut.t19)=0 v(xdut.t20)=0 v(xdut.t21)=0 v(xdut.t22)=0 v(xdut.t23)=0 v(xdut.t24)=0 v(xdut.t25)=0 v(xdut.t26)=0 v(xdut.t27)=0 v(xdut.t28)=0 v(xdut.t29)=0 v(xdut.t30)=0 v(xdut.t31)=0

* A maximum step of 50 ns changed 3 of the 32 codes at ff, -40 C, 3.6 V
* against a step of 12.5 ns, the code of 1.0 MS/s among them.
* Gear integration, as in the ramp bench. On the trapezoidal rule the run at
* ss, 125 C, 3.0 V stopped with too small a step at 17.9 us.
.option method=gear
.tran 12.5n 2.6933e-05 0 12.5n

.control
save time v(code0) v(code1) v(code2) v(code3) v(code4) v(bypass) v(ratio23) v(vdd) v(xdut.vdiv) v(xdut.tap1) v(xdut.tap2) v(xdut.tap3) v(xdut.tap4) v(xdut.tap5) v(xdut.tap6) v(xdut.tap7) v(xdut.tap8) v(xdut.tap9) v(xdut.tap10) v(xdut.tap11) v(xdut.tap12) v(xdut.tap13) v(xdut.tap14) v(xdut.tap15) v(xdut.tap16) v(xdut.tap17) v(xdut.tap18) v(xdut.tap19) v(xdut.tap20) v(xdut.tap21) v(xdut.tap22) v(xdut.tap23) v(xdut.tap24) v(xdut.tap25) v(xdut.tap26) v(xdut.tap27) v(xdut.tap28) v(xdut.tap29) v(xdut.tap30) v(xdut.tap31)
run
wrdata guard.txt v(vdd) v(xdut.vdiv) v(xdut.tap1) v(xdut.tap2) v(xdut.tap3) v(xdut.tap4) v(xdut.tap5) v(xdut.tap6) v(xdut.tap7) v(xdut.tap8) v(xdut.tap9) v(xdut.tap10) v(xdut.tap11) v(xdut.tap12) v(xdut.tap13) v(xdut.tap14) v(xdut.tap15) v(xdut.tap16) v(xdut.tap17) v(xdut.tap18) v(xdut.tap19) v(xdut.tap20) v(xdut.tap21) v(xdut.tap22) v(xdut.tap23) v(xdut.tap24) v(xdut.tap25) v(xdut.tap26) v(xdut.tap27) v(xdut.tap28) v(xdut.tap29) v(xdut.tap30) v(xdut.tap31)
wrdata speed.txt v(code0) v(code1) v(code2) v(code3) v(code4) v(bypass) v(ratio23) v(vdd)
.endc
.end
