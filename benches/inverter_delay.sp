Inverter delay into one NAND2 input

* The inverter drives one input of a NAND2 whose other input is high. A
* rises over 1 ns at 2 ns and falls over 1 ns at 23 ns.
Vdd vdd 0 {vdd}
Va a 0 pulse(0 {vdd} 2n 1n 1n 20n 40n)
Xdut a y vdd 0 inverter
Xload y vdd out vdd 0 nand2

.control
tran 0.01n 42n
let top = v(vdd)[0]
let half = top / 2
meas tran falling trig v(a) val=$&half rise=1 targ v(y) val=$&half fall=1
meas tran rising trig v(a) val=$&half fall=1 targ v(y) val=$&half rise=1
meas tran high_in find v(y) at=22n
meas tran low_in find v(y) at=41n
let delay_ns = rising * 1e9
print delay_ns
let delay_ns = falling * 1e9
print delay_ns
let wrong_levels = 0
if low_in lt 0.9 * top
    let wrong_levels = wrong_levels + 1
end
if high_in gt 0.1 * top
    let wrong_levels = wrong_levels + 1
end
print wrong_levels
.endc
.end
