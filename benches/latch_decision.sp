Latch decision time with a quarter LSB after the preamp gain

* The smallest preamp gain the sizing found, and the preamp's output common
* mode, which follows absolute temperature.
.param gain = 5.81
.param lsb = 0.025

Vdd vdd 0 {vdd}
Bcommon common 0 V = 0.5 * (temper + 273.15) / 300.15
Vdifference high common {gain * lsb / 4}
Vclkb clkb 0 pulse({vdd} 0 5n 0.5n 0.5n 100n 200n)

* One latch sees the input each way round, and the slice's inverters load
* every output.
Xup high common up upbar clkb vdd 0 latch
Xdown common high downbar down clkb vdd 0 latch
Xload1 up load1 vdd 0 inverter
Xload2 upbar load2 vdd 0 inverter
Xload3 down load3 vdd 0 inverter
Xload4 downbar load4 vdd 0 inverter

.control
tran 0.01n 40n
let half = v(vdd)[0] / 2
meas tran rising trig v(clkb) val=$&half fall=1 targ v(up) val=$&half rise=1
meas tran falling trig v(clkb) val=$&half fall=1 targ v(down) val=$&half rise=1
let decision_ns = rising * 1e9
print decision_ns
let decision_ns = falling * 1e9
print decision_ns
.endc
.end
