XOR2 delay from each input into one XOR2 input

* The XOR2 drives input A of a second XOR2 whose B is low, as in the
* encoder's trees. Every edge takes 1 ns. AB steps 00 10 11 01 00 01 11 10
* 00, one change every 10 ns, so each input rises and falls once with the
* other low and once with it high. The states settle at 9, 19, ... 89 ns.
Vdd vdd 0 {vdd}
Va a 0 pwl(0 0 10n 0 11n {vdd} 30n {vdd} 31n 0 60n 0 61n {vdd} 80n {vdd} 81n 0 90n 0)
Vb b 0 pwl(0 0 20n 0 21n {vdd} 40n {vdd} 41n 0 50n 0 51n {vdd} 70n {vdd} 71n 0 90n 0)
Xdut a b y vdd 0 xor2
Xload y 0 out vdd 0 xor2

.control
tran 0.01n 90n
let top = v(vdd)[0]
let half = top / 2

* DELAYS
meas tran a_rise_b_low trig v(a) val=$&half rise=1 targ v(y) val=$&half rise=1
meas tran b_rise_a_high trig v(b) val=$&half rise=1 targ v(y) val=$&half fall=1
meas tran a_fall_b_high trig v(a) val=$&half fall=1 targ v(y) val=$&half rise=2
meas tran b_fall_a_low trig v(b) val=$&half fall=1 targ v(y) val=$&half fall=2
meas tran b_rise_a_low trig v(b) val=$&half rise=2 targ v(y) val=$&half rise=3
meas tran a_rise_b_high trig v(a) val=$&half rise=2 targ v(y) val=$&half fall=3
meas tran b_fall_a_high trig v(b) val=$&half fall=2 targ v(y) val=$&half rise=4
meas tran a_fall_b_low trig v(a) val=$&half fall=2 targ v(y) val=$&half fall=4
foreach edge a_rise_b_low b_rise_a_high a_fall_b_high b_fall_a_low b_rise_a_low a_rise_b_high b_fall_a_high a_fall_b_low
    let delay_ns = $edge * 1e9
    print delay_ns
end

* LEVELS
let wrong_levels = 0
let slot = 0
while slot lt 9
    let at = slot * 10n + 9n
    meas tran settled find v(y) at=$&at
    if slot % 2 gt 0.5
        if settled lt 0.9 * top
            let wrong_levels = wrong_levels + 1
        end
    else
        if settled gt 0.1 * top
            let wrong_levels = wrong_levels + 1
        end
    end
    let slot = slot + 1
end
print wrong_levels
.endc
.end
