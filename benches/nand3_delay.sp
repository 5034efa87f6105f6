NAND3 delay from each input into one inverter

* The NAND3 drives one inverter. Every edge takes 1 ns and the inputs hold
* for 10 ns between edges. The first eight steps visit every input state
* (CBA 000, 001, 011, 010, 110, 100, 101, 111), each settled 1 ns before the
* next edge. Then A falls and rises, C falls and rises, and B falls, each
* with the other two high; B's rise into 111 at 70 ns is its other edge.
Vdd vdd 0 {vdd}
Va a 0 pwl(0 0 10n 0 11n {vdd} 30n {vdd} 31n 0 60n 0 61n {vdd} 80n {vdd} 81n 0 90n 0 91n {vdd} 130n {vdd})
Vb b 0 pwl(0 0 20n 0 21n {vdd} 50n {vdd} 51n 0 70n 0 71n {vdd} 120n {vdd} 121n 0 130n 0)
Vc c 0 pwl(0 0 40n 0 41n {vdd} 100n {vdd} 101n 0 110n 0 111n {vdd} 130n {vdd})
Xdut a b c y vdd 0 nand3
Xload y out vdd 0 inverter

.control
tran 0.01n 130n
let top = v(vdd)[0]
let half = top / 2
meas tran b_falling trig v(b) val=$&half rise=2 targ v(y) val=$&half fall=1
meas tran a_rising trig v(a) val=$&half fall=2 targ v(y) val=$&half rise=1
meas tran a_falling trig v(a) val=$&half rise=3 targ v(y) val=$&half fall=2
meas tran c_rising trig v(c) val=$&half fall=1 targ v(y) val=$&half rise=2
meas tran c_falling trig v(c) val=$&half rise=2 targ v(y) val=$&half fall=3
meas tran b_rising trig v(b) val=$&half fall=2 targ v(y) val=$&half rise=3
meas tran state_000 find v(y) at=9n
meas tran state_001 find v(y) at=19n
meas tran state_011 find v(y) at=29n
meas tran state_010 find v(y) at=39n
meas tran state_110 find v(y) at=49n
meas tran state_100 find v(y) at=59n
meas tran state_101 find v(y) at=69n
meas tran state_111 find v(y) at=79n
let delay_ns = b_falling * 1e9
print delay_ns
let delay_ns = a_rising * 1e9
print delay_ns
let delay_ns = a_falling * 1e9
print delay_ns
let delay_ns = c_rising * 1e9
print delay_ns
let delay_ns = c_falling * 1e9
print delay_ns
let delay_ns = b_rising * 1e9
print delay_ns
let wrong_levels = 0
if state_000 lt 0.9 * top
    let wrong_levels = wrong_levels + 1
end
if state_001 lt 0.9 * top
    let wrong_levels = wrong_levels + 1
end
if state_011 lt 0.9 * top
    let wrong_levels = wrong_levels + 1
end
if state_010 lt 0.9 * top
    let wrong_levels = wrong_levels + 1
end
if state_110 lt 0.9 * top
    let wrong_levels = wrong_levels + 1
end
if state_100 lt 0.9 * top
    let wrong_levels = wrong_levels + 1
end
if state_101 lt 0.9 * top
    let wrong_levels = wrong_levels + 1
end
if state_111 gt 0.1 * top
    let wrong_levels = wrong_levels + 1
end
print wrong_levels
.endc
.end
