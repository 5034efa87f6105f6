NOR2 delay from each input into one inverter

* The NOR2 drives one inverter. Every edge takes 1 ns. Both inputs start
* high, B falls at 10 ns, then A toggles at 20 ns, 30 ns and 40 ns with B low,
* and B toggles at 50 ns and 60 ns with A low. The four input states settle
* at 9, 19, 29 and 59 ns.
Vdd vdd 0 {vdd}
Va a 0 pwl(0 {vdd} 20n {vdd} 21n 0 30n 0 31n {vdd} 40n {vdd} 41n 0 70n 0)
Vb b 0 pwl(0 {vdd} 10n {vdd} 11n 0 50n 0 51n {vdd} 60n {vdd} 61n 0 70n 0)
Xdut a b y vdd 0 nor2
Xload y out vdd 0 inverter

.control
tran 0.01n 70n
let top = v(vdd)[0]
let half = top / 2
meas tran a_rising trig v(a) val=$&half fall=1 targ v(y) val=$&half rise=1
meas tran a_falling trig v(a) val=$&half rise=1 targ v(y) val=$&half fall=1
meas tran b_falling trig v(b) val=$&half rise=1 targ v(y) val=$&half fall=2
meas tran b_rising trig v(b) val=$&half fall=2 targ v(y) val=$&half rise=3
meas tran both_high find v(y) at=9n
meas tran a_high find v(y) at=19n
meas tran both_low find v(y) at=29n
meas tran b_high find v(y) at=59n
let delay_ns = a_rising * 1e9
print delay_ns
let delay_ns = a_falling * 1e9
print delay_ns
let delay_ns = b_falling * 1e9
print delay_ns
let delay_ns = b_rising * 1e9
print delay_ns
let wrong_levels = 0
if both_high gt 0.1 * top
    let wrong_levels = wrong_levels + 1
end
if a_high gt 0.1 * top
    let wrong_levels = wrong_levels + 1
end
if both_low lt 0.9 * top
    let wrong_levels = wrong_levels + 1
end
if b_high gt 0.1 * top
    let wrong_levels = wrong_levels + 1
end
print wrong_levels
.endc
.end
