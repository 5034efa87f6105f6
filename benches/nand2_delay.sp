NAND2 delay from each input into one inverter

* The NAND2 drives one inverter. Every edge takes 1 ns. B rises at 10 ns,
* then A toggles at 20 ns and 30 ns with B high, and B toggles at 50 ns and
* 60 ns with A high. The four input states settle at 9, 19, 29 and 59 ns.
Vdd vdd 0 {vdd}
Va a 0 pwl(0 0 20n 0 21n {vdd} 30n {vdd} 31n 0 40n 0 41n {vdd} 70n {vdd})
Vb b 0 pwl(0 0 10n 0 11n {vdd} 50n {vdd} 51n 0 60n 0 61n {vdd} 70n {vdd})
Xdut a b y vdd 0 nand2
Xload y out vdd 0 inverter

.control
tran 0.01n 70n
let top = v(vdd)[0]
let half = top / 2
meas tran a_falling trig v(a) val=$&half rise=1 targ v(y) val=$&half fall=1
meas tran a_rising trig v(a) val=$&half fall=1 targ v(y) val=$&half rise=1
meas tran b_rising trig v(b) val=$&half fall=1 targ v(y) val=$&half rise=2
meas tran b_falling trig v(b) val=$&half rise=2 targ v(y) val=$&half fall=3
meas tran both_low find v(y) at=9n
meas tran b_high find v(y) at=19n
meas tran both_high find v(y) at=29n
meas tran a_high find v(y) at=59n
let delay_ns = a_falling * 1e9
print delay_ns
let delay_ns = a_rising * 1e9
print delay_ns
let delay_ns = b_rising * 1e9
print delay_ns
let delay_ns = b_falling * 1e9
print delay_ns
let wrong_levels = 0
if both_low lt 0.9 * top
    let wrong_levels = wrong_levels + 1
end
if b_high lt 0.9 * top
    let wrong_levels = wrong_levels + 1
end
if a_high lt 0.9 * top
    let wrong_levels = wrong_levels + 1
end
if both_high gt 0.1 * top
    let wrong_levels = wrong_levels + 1
end
print wrong_levels
.endc
.end
