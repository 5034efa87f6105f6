NAND delay from each input with the other high, and its settled levels

* Inputs (A, B) step through (0, 1), (1, 1), (1, 0), (1, 1), (0, 1) and
* (0, 0), one step every 20 ns from 10 ns, each edge 1 ns long. The load is
* an inverter.
Vdd vdd 0 {vdd}
Va a 0 pwl(0 0 10n 0 11n {vdd} 70n {vdd} 71n 0)
Vb b 0 pwl(0 {vdd} 30n {vdd} 31n 0 50n 0 51n {vdd} 90n {vdd} 91n 0)
Xdut a b y vdd 0 nand2
Xload y load vdd 0 inverter

.control
tran 0.01n 110n
let half = v(vdd)[0] / 2
let margin = v(vdd)[0] / 10
meas tran a_rising trig v(a) val=$&half rise=1 targ v(y) val=$&half fall=1
meas tran b_falling trig v(b) val=$&half fall=1 targ v(y) val=$&half rise=1
meas tran b_rising trig v(b) val=$&half rise=1 targ v(y) val=$&half fall=2
meas tran a_falling trig v(a) val=$&half fall=1 targ v(y) val=$&half rise=2
meas tran y_for_01 find v(y) at=9.9n
meas tran y_for_11 find v(y) at=29.9n
meas tran y_for_10 find v(y) at=49.9n
meas tran y_for_00 find v(y) at=109.9n
foreach edge a_rising b_falling b_rising a_falling
    let delay_ns = $edge * 1e9
    print delay_ns
end
let wrong_levels = 0
foreach high y_for_01 y_for_10 y_for_00
    if abs($high - v(vdd)[0]) > margin
        let wrong_levels = wrong_levels + 1
    end
end
if abs(y_for_11) > margin
    let wrong_levels = wrong_levels + 1
end
print wrong_levels
.endc
.end
