Power-down current of flash5 with CLK running

* PD is high from the start and CLK runs at 1 MHz, because the system clock
* does not stop in power-down. VIN sits mid-scale. The current is averaged
* over two whole periods after the first, so the pin latch and its input
* inverter, which still switch, count once for each edge.
* Between the clock edges nothing moves, so the step may grow to 100 ns.
.option method=gear

* SUPPLY, REFERENCES AND INPUTS
Vdd vdd 0 {vdd}
Vrefp vrefp 0 1.1
Vrefn vrefn 0 0.3
Vin vin 0 3.5
Vpd pd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)

Xdut vin vrefp vrefn clk pd code0 code1 code2 code3 code4 bypass ratio23 vdd 0 flash5

* START STATE
* The operating point balances every slice's SR latch half-way, where its
* NAND gates draw about 120 uA each for as long as the simulation runs. Noise
* ends that state at once in silicon, so each latch starts at T = 0, one of
* its two rest states.
.ic v(xdut.t1)=0 v(xdut.t2)=0 v(xdut.t3)=0 v(xdut.t4)=0 v(xdut.t5)=0 v(xdut.t6)=0 v(xdut.t7)=0 v(xdut.t8)=0 v(xdut.t9)=0 v(xdut.t10)=0 v(xdut.t11)=0 v(xdut.t12)=0 v(xdut.t13)=0 v(xdut.t14)=0 v(xdut.t15)=0 v(xdut.t16)=0 v(xdut.t17)=0 v(xdut.t18)=0 v(xdut.t19)=0 v(xdut.t20)=0 v(xdut.t21)=0 v(xdut.t22)=0 v(xdut.t23)=0 v(xdut.t24)=0 v(xdut.t25)=0 v(xdut.t26)=0 v(xdut.t27)=0 v(xdut.t28)=0 v(xdut.t29)=0 v(xdut.t30)=0 v(xdut.t31)=0

.tran 10n 3u 0 100n

.control
save time i(vdd) v(code0) v(code1) v(code2) v(code3) v(code4) v(bypass) v(ratio23) v(vdd) v(xdut.vdiv) v(xdut.tap1) v(xdut.tap2) v(xdut.tap3) v(xdut.tap4) v(xdut.tap5) v(xdut.tap6) v(xdut.tap7) v(xdut.tap8) v(xdut.tap9) v(xdut.tap10) v(xdut.tap11) v(xdut.tap12) v(xdut.tap13) v(xdut.tap14) v(xdut.tap15) v(xdut.tap16) v(xdut.tap17) v(xdut.tap18) v(xdut.tap19) v(xdut.tap20) v(xdut.tap21) v(xdut.tap22) v(xdut.tap23) v(xdut.tap24) v(xdut.tap25) v(xdut.tap26) v(xdut.tap27) v(xdut.tap28) v(xdut.tap29) v(xdut.tap30) v(xdut.tap31)
run
wrdata guard.txt v(vdd) v(xdut.vdiv) v(xdut.tap1) v(xdut.tap2) v(xdut.tap3) v(xdut.tap4) v(xdut.tap5) v(xdut.tap6) v(xdut.tap7) v(xdut.tap8) v(xdut.tap9) v(xdut.tap10) v(xdut.tap11) v(xdut.tap12) v(xdut.tap13) v(xdut.tap14) v(xdut.tap15) v(xdut.tap16) v(xdut.tap17) v(xdut.tap18) v(xdut.tap19) v(xdut.tap20) v(xdut.tap21) v(xdut.tap22) v(xdut.tap23) v(xdut.tap24) v(xdut.tap25) v(xdut.tap26) v(xdut.tap27) v(xdut.tap28) v(xdut.tap29) v(xdut.tap30) v(xdut.tap31)

* AVERAGE CURRENT
meas tran supply avg i(vdd) from=1u to=3u
let idd_ua = -1e6 * supply
print idd_ua

* SAFE STATE
* The figure stands only for a converter that shows CODE 31 with both flags
* low at the end.
let top = 0.9 * v(vdd)[0]
let bottom = 0.1 * v(vdd)[0]
let last = length(time) - 1
let high = (v(code0)[last] gt top) and (v(code1)[last] gt top) and (v(code2)[last] gt top) and (v(code3)[last] gt top) and (v(code4)[last] gt top)
let low = (v(bypass)[last] lt bottom) and (v(ratio23)[last] lt bottom)
if high & low
else
  echo pdown: the outputs are not in the safe state
  quit 1
end
.endc
.end
