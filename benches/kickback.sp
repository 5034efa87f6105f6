Kick of the latches on VDIV and the taps of flash5

* Written by benches/post/kickback.py. Run `python3 benches/post/kickback.py --deck` after a change.
* The same VIN pattern runs twice, converting and then with CLK held low so
* that the latches stay in reset. benches/post/kickback.py takes VDIV and
* every tap of the first run less the second, so the divider's own
* settling after each step is not counted as kick.
.param clocked = 1

* SUPPLY, REFERENCES AND INPUTS
Vdd vdd 0 {vdd}
Vrefp vrefp 0 1.1
Vrefn vrefn 0 0.3
Vpd pd 0 pwl(0 {vdd} 0.2u {vdd} 0.21u 0)
Vclk clk 0 pulse(0 {vdd * clocked} 0.5u 5n 5n 495n 1u)
Vin vin 0 pwl(0 3.062500 6.528000e-06 3.062500 6.530000e-06 1.562500 7.528000e-06 1.562500 7.530000e-06 5.437500 8.528000e-06 5.437500 8.530000e-06 1.562500 9.528000e-06 1.562500 9.530000e-06 5.437500 1.052800e-05 5.437500 1.053000e-05 2.562500 1.152800e-05 2.562500 1.153000e-05 2.562500 1.252800e-05 2.562500 1.253000e-05 2.562500 1.352800e-05 2.562500 1.353000e-05 2.562500 1.452800e-05 2.562500 1.453000e-05 1.562500 1.552800e-05 1.562500 1.553000e-05 3.062500 1.652800e-05 3.062500 1.653000e-05 3.062500 1.752800e-05 3.062500 1.753000e-05 3.062500 1.852800e-05 3.062500 1.853000e-05 3.062500 1.952800e-05 3.062500 1.953000e-05 5.437500 2.052800e-05 5.437500 2.053000e-05 2.562500 2.152800e-05 2.562500 2.153000e-05 3.062500)

Xdut vin vrefp vrefn clk pd code0 code1 code2 code3 code4 bypass ratio23 vdd 0 flash5

* START STATE
* Each slice's SR latch starts at rest with T low. Left to the operating
* point it balances half-way, and its fall in the first nanoseconds lost the
* solution of the bank bench at tt, -40 C, 3.6 V.
.ic v(xdut.t1)=0 v(xdut.t2)=0 v(xdut.t3)=0 v(xdut.t4)=0 v(xdut.t5)=0 v(xdut.t6)=0 v(xdut.t7)=0 v(xdut.t8)=0 v(xdut.t9)=0 v(xdut.t10)=0 v(xdut.t11)=0 v(xdut.t12)=0 v(xdut.t13)=0 v(xdut.t14)=0 v(xdut.t15)=0 v(xdut.t16)=0 v(xdut.t17)=0 v(xdut.t18)=0 v(xdut.t19)=0 v(xdut.t20)=0 v(xdut.t21)=0 v(xdut.t22)=0 v(xdut.t23)=0 v(xdut.t24)=0 v(xdut.t25)=0 v(xdut.t26)=0 v(xdut.t27)=0 v(xdut.t28)=0 v(xdut.t29)=0 v(xdut.t30)=0 v(xdut.t31)=0

* The quiet run is read between its time points, so its step is held to
* 10 ns.
.tran 10n 23.5u 0 10n

.control
save time v(clk) v(vdd) v(xdut.vdiv) v(xdut.tap1) v(xdut.tap2) v(xdut.tap3) v(xdut.tap4) v(xdut.tap5) v(xdut.tap6) v(xdut.tap7) v(xdut.tap8) v(xdut.tap9) v(xdut.tap10) v(xdut.tap11) v(xdut.tap12) v(xdut.tap13) v(xdut.tap14) v(xdut.tap15) v(xdut.tap16) v(xdut.tap17) v(xdut.tap18) v(xdut.tap19) v(xdut.tap20) v(xdut.tap21) v(xdut.tap22) v(xdut.tap23) v(xdut.tap24) v(xdut.tap25) v(xdut.tap26) v(xdut.tap27) v(xdut.tap28) v(xdut.tap29) v(xdut.tap30) v(xdut.tap31)
run
wrdata converting.txt v(clk) v(vdd) v(xdut.vdiv) v(xdut.tap1) v(xdut.tap2) v(xdut.tap3) v(xdut.tap4) v(xdut.tap5) v(xdut.tap6) v(xdut.tap7) v(xdut.tap8) v(xdut.tap9) v(xdut.tap10) v(xdut.tap11) v(xdut.tap12) v(xdut.tap13) v(xdut.tap14) v(xdut.tap15) v(xdut.tap16) v(xdut.tap17) v(xdut.tap18) v(xdut.tap19) v(xdut.tap20) v(xdut.tap21) v(xdut.tap22) v(xdut.tap23) v(xdut.tap24) v(xdut.tap25) v(xdut.tap26) v(xdut.tap27) v(xdut.tap28) v(xdut.tap29) v(xdut.tap30) v(xdut.tap31)
alterparam clocked = 0
reset
run
wrdata quiet.txt v(clk) v(vdd) v(xdut.vdiv) v(xdut.tap1) v(xdut.tap2) v(xdut.tap3) v(xdut.tap4) v(xdut.tap5) v(xdut.tap6) v(xdut.tap7) v(xdut.tap8) v(xdut.tap9) v(xdut.tap10) v(xdut.tap11) v(xdut.tap12) v(xdut.tap13) v(xdut.tap14) v(xdut.tap15) v(xdut.tap16) v(xdut.tap17) v(xdut.tap18) v(xdut.tap19) v(xdut.tap20) v(xdut.tap21) v(xdut.tap22) v(xdut.tap23) v(xdut.tap24) v(xdut.tap25) v(xdut.tap26) v(xdut.tap27) v(xdut.tap28) v(xdut.tap29) v(xdut.tap30) v(xdut.tap31)
.endc
.end
