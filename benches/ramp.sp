Ramp of flash5 at 1 MS/s, VIN set between conversions by benches/ramp_search.py

* SUPPLY, REFERENCES AND CLOCK
Vdd vdd 0 {vdd}
Vrefp vrefp 0 1.1
Vrefn vrefn 0 0.3
Vclk clk 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)

* PD falls in the first low phase of CLK, so the operating point starts from
* the safe state with the bias off and the wake-up counter cleared.
Vpd pd 0 pwl(0 {vdd} 0.2u {vdd} 0.21u 0)
Vin vin 0 dc 1.5625

Xdut vin vrefp vrefn clk pd code0 code1 code2 code3 code4 bypass ratio23 vdd 0 flash5

* START STATE
* Each slice's SR latch starts at rest with T low. Left to the operating
* point it balances half-way, and its fall in the first nanoseconds lost the
* solution of the bank bench at tt, -40 C, 3.6 V.
.ic v(xdut.t1)=0 v(xdut.t2)=0 v(xdut.t3)=0 v(xdut.t4)=0 v(xdut.t5)=0 v(xdut.t6)=0 v(xdut.t7)=0 v(xdut.t8)=0 v(xdut.t9)=0 v(xdut.t10)=0 v(xdut.t11)=0 v(xdut.t12)=0 v(xdut.t13)=0 v(xdut.t14)=0 v(xdut.t15)=0 v(xdut.t16)=0 v(xdut.t17)=0 v(xdut.t18)=0 v(xdut.t19)=0 v(xdut.t20)=0 v(xdut.t21)=0 v(xdut.t22)=0 v(xdut.t23)=0 v(xdut.t24)=0 v(xdut.t25)=0 v(xdut.t26)=0 v(xdut.t27)=0 v(xdut.t28)=0 v(xdut.t29)=0 v(xdut.t30)=0 v(xdut.t31)=0

* The search stops the run once every transition is found. The step is held
* to 12.5 ns, as in the speed bench: at 50 ns the solver lost the solution
* twice on the slice with input switches, once as they first closed in the
* wake-up and once in a conversion at ss, 125 C, 3.0 V.
* Gear integration, because the trapezoidal rule at 12.5 ns still lost the
* solution at tt, -40 C, 3.6 V in the second period of the wake-up, where
* Gear or a 2 ns step ran through.
.option method=gear
.tran 12.5n 210u 0 12.5n
.end
