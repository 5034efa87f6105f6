D flip-flop capture, setup, hold and force

* SUPPLY AND CLOCK
* Falling edge k of CK crosses 50 % at k + 0.5 us, rising edges on the
* microsecond.
Vdd vdd 0 {vdd}
Vck ck 0 pulse({vdd} 0 499.5n 1n 1n 499n 1000n)

* DATA
* D is 0 1 1 0 1 0 at falling edges 0 to 5. It changes 250 ns after each
* of them, so that it differs from Q at the next rising edge. It changes
* 1 ns before edges 6 and 7 (setup) and 1 ns after edges 8 and 9 (hold).
Vd d 0 pwl(0 0 749.5n 0 750.5n {vdd} 2749.5n {vdd} 2750.5n 0 3749.5n 0 3750.5n {vdd}
+ 4749.5n {vdd} 4750.5n 0 6498.5n 0 6499.5n {vdd} 7498.5n {vdd} 7499.5n 0
+ 8249.5n 0 8250.5n {vdd} 8500.5n {vdd} 8501.5n 0 9500.5n 0 9501.5n {vdd}
+ 15749.5n {vdd} 15750.5n 0 22000n 0)

* FORCES
* Each force falls in one clock phase and rises in the other, three clock
* edges later, and holds Q against D.
Vrn rn 0 pwl(0 {vdd} 11199.5n {vdd} 11200.5n 0 12699.5n 0 12700.5n {vdd}
+ 13699.5n {vdd} 13700.5n 0 15199.5n 0 15200.5n {vdd} 22000n {vdd})
Vsn sn 0 pwl(0 {vdd} 17199.5n {vdd} 17200.5n 0 18699.5n 0 18700.5n {vdd}
+ 19699.5n {vdd} 19700.5n 0 21199.5n 0 21200.5n {vdd} 22000n {vdd})

* FLIP-FLOP AND LOAD
Xdut d ck sn rn q vdd 0 dff
Xload q qb vdd 0 inverter

.control
save v(ck) v(d) v(sn) v(rn) v(q) v(vdd)
tran 0.01n 22u 0 0.1n
let top = v(vdd)[0]
let half = top / 2
let dff_errors = 0

* LEVELS
* Each window runs from 10 ns after a falling edge or a force edge to 1 ns
* before the next edge that may change Q, and spans a rising edge, a change
* of D in the low phase or the clock edges under a force. Q must be within
* 10 % of the right rail at both ends of the window and must not cross half
* the supply in between. A dip that stays short of half is no change of
* state, and the deepest is reported apart.
compose starts values 0.51u 1.51u 2.51u 3.51u 4.51u 5.51u 6.51u 7.51u 8.51u 9.51u
+ 10.51u 11.21u 13.51u 13.71u 15.51u 16.51u 17.21u 19.51u 19.71u 21.51u
compose ends values 1.499u 2.499u 3.499u 4.499u 5.499u 6.499u 7.499u 8.499u 9.499u 10.499u
+ 11.199u 13.499u 13.699u 15.499u 16.499u 17.199u 19.499u 19.699u 21.499u 21.99u
compose levels values 0 1 1 0 1 0 1 0 1 0
+ 1 0 1 0 1 0 1 0 1 0
let deepest = 0
let deepest_window = -1
let window = 0
while window < length(starts)
    let from = starts[window]
    let to = ends[window]
    meas tran first find v(q) at=$&from
    meas tran last find v(q) at=$&to
    meas tran lowest min v(q) from=$&from to=$&to
    meas tran highest max v(q) from=$&from to=$&to
    if levels[window] gt 0
        let wrong = (first lt 0.9 * top) or (last lt 0.9 * top) or (lowest lt half)
        let stray = (top - lowest) / top
    else
        let wrong = (first gt 0.1 * top) or (last gt 0.1 * top) or (highest gt half)
        let stray = highest / top
    end
    if wrong
        let dff_errors = dff_errors + 1
        echo "dff_logic: window $&window from $&from s, Q from $&lowest V to $&highest V"
    end
    if stray gt deepest
        let deepest = stray
        let deepest_window = window
    end
    let window = window + 1
end
let deepest_pct = 100 * deepest
echo "dff_logic: Q strays $&deepest_pct % of the supply from its rail at most, in window $&deepest_window"

* CLOCK TO Q
* Edges 1 and 4 raise Q and edges 3 and 5 lower it. A measure that finds
* no edge keeps its preset of -1 s and counts as an error.
let rise1 = -1
let fall3 = -1
let rise4 = -1
let fall5 = -1
meas tran rise1 trig v(ck) val=$&half fall=1 td=1.495u targ v(q) val=$&half rise=1 td=1.495u
meas tran fall3 trig v(ck) val=$&half fall=1 td=3.495u targ v(q) val=$&half fall=1 td=3.495u
meas tran rise4 trig v(ck) val=$&half fall=1 td=4.495u targ v(q) val=$&half rise=1 td=4.495u
meas tran fall5 trig v(ck) val=$&half fall=1 td=5.495u targ v(q) val=$&half fall=1 td=5.495u
let clock_q = vector(4)
let clock_q[0] = rise1
let clock_q[1] = fall3
let clock_q[2] = rise4
let clock_q[3] = fall5
if vecmin(clock_q) le 0
    let dff_errors = dff_errors + 1
    echo "dff_logic: Q does not move after one of falling edges 1, 3, 4 and 5"
end
let clock_q_ns = vecmax(clock_q) * 1e9

* FORCE
* RN falls with CK high and with CK low, then SN. Each must move Q within
* 5 ns; a measure that finds no edge keeps its preset and counts.
let rn_high = -1
let rn_low = -1
let sn_high = -1
let sn_low = -1
meas tran rn_high trig v(rn) val=$&half fall=1 td=11.19u targ v(q) val=$&half fall=1 td=11.19u
meas tran rn_low trig v(rn) val=$&half fall=1 td=13.69u targ v(q) val=$&half fall=1 td=13.69u
meas tran sn_high trig v(sn) val=$&half fall=1 td=17.19u targ v(q) val=$&half rise=1 td=17.19u
meas tran sn_low trig v(sn) val=$&half fall=1 td=19.69u targ v(q) val=$&half rise=1 td=19.69u
let force = vector(4)
let force[0] = rn_high
let force[1] = rn_low
let force[2] = sn_high
let force[3] = sn_low
let edge = 0
while edge < length(force)
    if force[edge] le 0 or force[edge] gt 5e-9
        let dff_errors = dff_errors + 1
        let late = force[edge]
        echo "dff_logic: force edge $&edge moves Q after $&late s"
    end
    let edge = edge + 1
end
let force_ns = vecmax(force) * 1e9

print dff_errors
print clock_q_ns
print force_ns
print deepest_pct
.endc
.end
