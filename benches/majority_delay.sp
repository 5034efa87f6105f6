Majority delay from each input into one XOR2 input

* The majority drives input A of an XOR2 whose B is low, as in the encoder.
* Every edge takes 1 ns. The inputs step through all eight states, one
* change every 10 ns, and each input moves Y in both directions while the
* other two differ. The states settle at 9, 19, ... 109 ns.
Vdd vdd 0 {vdd}
Va a 0 pwl(0 0 20n 0 21n {vdd} 50n {vdd} 51n 0 80n 0 81n {vdd} 110n {vdd})
Vb b 0 pwl(0 0 10n 0 11n {vdd} 40n {vdd} 41n 0 60n 0 61n {vdd} 70n {vdd} 71n 0 110n 0)
Vc c 0 pwl(0 0 30n 0 31n {vdd} 90n {vdd} 91n 0 100n 0 101n {vdd} 110n {vdd})
Xdut a b c y vdd 0 majority
Xload y 0 out vdd 0 xor2

.control
tran 0.01n 110n
let top = v(vdd)[0]
let half = top / 2

* DELAYS
meas tran a_rise trig v(a) val=$&half rise=1 targ v(y) val=$&half rise=1
meas tran a_fall trig v(a) val=$&half fall=1 targ v(y) val=$&half fall=1
meas tran b_rise trig v(b) val=$&half rise=2 targ v(y) val=$&half rise=2
meas tran b_fall trig v(b) val=$&half fall=2 targ v(y) val=$&half fall=2
meas tran c_fall trig v(c) val=$&half fall=1 targ v(y) val=$&half fall=3
meas tran c_rise trig v(c) val=$&half rise=2 targ v(y) val=$&half rise=4
let delay_ns = a_rise * 1e9
print delay_ns
let delay_ns = a_fall * 1e9
print delay_ns
let delay_ns = b_rise * 1e9
print delay_ns
let delay_ns = b_fall * 1e9
print delay_ns
let delay_ns = c_fall * 1e9
print delay_ns
let delay_ns = c_rise * 1e9
print delay_ns

* LEVELS
* States ABC 000 010 110 111 101 001 011 001 101 100 101.
let expected = vector(11)
compose expected values 0 0 1 1 1 0 1 0 1 0 1
let wrong_levels = 0
let slot = 0
while slot lt 11
    let at = slot * 10n + 9n
    meas tran settled find v(y) at=$&at
    if expected[slot] gt 0.5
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
