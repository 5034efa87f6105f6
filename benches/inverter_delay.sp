Inverter delay into one NAND input, and its settled levels

* A rises at 5 ns and falls at 25 ns, each edge 1 ns long. The load is a
* NAND whose other input is high.
Vdd vdd 0 {vdd}
Va a 0 pwl(0 0 5n 0 6n {vdd} 25n {vdd} 26n 0)
Xdut a y vdd 0 inverter
Xload y vdd load vdd 0 nand2

.control
tran 0.01n 45n
let half = v(vdd)[0] / 2
let margin = v(vdd)[0] / 10
meas tran falling trig v(a) val=$&half rise=1 targ v(y) val=$&half fall=1
meas tran rising trig v(a) val=$&half fall=1 targ v(y) val=$&half rise=1
meas tran y_for_a_low find v(y) at=4.9n
meas tran y_for_a_high find v(y) at=24.9n
let delay_ns = falling * 1e9
print delay_ns
let delay_ns = rising * 1e9
print delay_ns
let wrong_levels = 0
if abs(y_for_a_low - v(vdd)[0]) > margin
    let wrong_levels = wrong_levels + 1
end
if abs(y_for_a_high) > margin
    let wrong_levels = wrong_levels + 1
end
print wrong_levels
.endc
.end
