Trip of comparator 16 in place, by bisection

* PD falls at 0.1 us and CLK first rises at 3.0 us, so the bias wakes while
* the latches sit quiet in reset. The first decision kept comes 3.9 us after
* PD falls, past the 3.78 us in which the tails settle at ss, -40 C, 3.0 V
* (row bias_wakeup). An operating point with PD low is about 30 s cheaper,
* but at ss, 125 C, 3.0 V it found the bias cell's state of no current. The
* operating point with PD high gives the divider's ratio and tap 16 at DC
* with no kick. The run stops 100 ns after every rising edge, reads
* comparator 16's decision on T16 and sets VIN for the next one, which
* leaves VDIV 900 ns to settle through the divider. The first decision is
* thrown away, and ngspice reports its stop as an interruption without
* convergence before resuming from it as from the others. VIN is handled in
* VDIV's terms, VIN / 5.
* The trapezoidal rule and a maximum step of 50 ns, as in the ramp bench.
* With Gear the first step after VIN was altered did not converge.

* SUPPLY, REFERENCES AND INPUTS
Vdd vdd 0 {vdd}
Vrefp vrefp 0 1.1
Vrefn vrefn 0 0.3
Vpd pd 0 pwl(0 {vdd} 0.1u {vdd} 0.11u 0)
Vclk clk 0 pulse(0 {vdd} 2.999u 2n 2n 498n 1u)
Vin vin 0 dc 3.44

Xdut vin vrefp vrefn clk pd code0 code1 code2 code3 code4 bypass ratio23 vdd 0 flash5

* START STATE
* Each slice's SR latch starts at rest with T low. Left to the operating
* point it balances half-way, and its fall in the first nanoseconds lost the
* solution of the bank bench at tt, -40 C, 3.6 V.
.ic v(xdut.t1)=0 v(xdut.t2)=0 v(xdut.t3)=0 v(xdut.t4)=0 v(xdut.t5)=0 v(xdut.t6)=0 v(xdut.t7)=0 v(xdut.t8)=0 v(xdut.t9)=0 v(xdut.t10)=0 v(xdut.t11)=0 v(xdut.t12)=0 v(xdut.t13)=0 v(xdut.t14)=0 v(xdut.t15)=0 v(xdut.t16)=0 v(xdut.t17)=0 v(xdut.t18)=0 v(xdut.t19)=0 v(xdut.t20)=0 v(xdut.t21)=0 v(xdut.t22)=0 v(xdut.t23)=0 v(xdut.t24)=0 v(xdut.t25)=0 v(xdut.t26)=0 v(xdut.t27)=0 v(xdut.t28)=0 v(xdut.t29)=0 v(xdut.t30)=0 v(xdut.t31)=0

.control
save time v(xdut.t16) v(vin) v(xdut.vbp) v(vdd) v(xdut.vdiv) v(xdut.tap1) v(xdut.tap2) v(xdut.tap3) v(xdut.tap4) v(xdut.tap5) v(xdut.tap6) v(xdut.tap7) v(xdut.tap8) v(xdut.tap9) v(xdut.tap10) v(xdut.tap11) v(xdut.tap12) v(xdut.tap13) v(xdut.tap14) v(xdut.tap15) v(xdut.tap16) v(xdut.tap17) v(xdut.tap18) v(xdut.tap19) v(xdut.tap20) v(xdut.tap21) v(xdut.tap22) v(xdut.tap23) v(xdut.tap24) v(xdut.tap25) v(xdut.tap26) v(xdut.tap27) v(xdut.tap28) v(xdut.tap29) v(xdut.tap30) v(xdut.tap31)
let tap = 0.7
let span = 0.012
let lo = tap - span
let hi = tap + span
let widened = 0
let halvings = 0
let stage = 0
let done = 0

* STOPS
* One stop a period. Widening the bracket by span at most four times in all
* and six halvings take at most 12 decisions after the first. The last
* halvings cost the most, because the latch resolves a small input slowly,
* so the bracket stops at 0.375 mV.
let stop_at = 3.1u
repeat 20
    stop when time = $&stop_at
    let stop_at = stop_at + 1u
end

* The step is held to 12.5 ns, as in the ramp and speed benches.
tran 12.5n 22.7u 0 12.5n

* BISECTION
* VIN starts at the lower end, so the first decision is far from the trip.
* Stage 0 throws it away. Stage 1 moves the lower end down until it reads
* low and stage 2 the upper end up until it reads high, each time taking
* the end it leaves as the other end. Stage 3 halves.
let next = lo
while done eq 0
    let last = length(time) - 1
    let high = v(xdut.t16)[last] gt (v(vdd)[last] / 2)
    if stage eq 0
        if v(xdut.vbp)[last] gt (v(vdd)[last] - 0.6)
            echo trip: the bias has not woken by the first edge
            quit 1
        end
        let next = lo
        let stage = 1
    else
        if stage eq 1
            if high
                let hi = lo
                let lo = lo - span
                let widened = widened + 1
                let next = lo
            else
                let stage = 2
                let next = hi
            end
        else
            if stage eq 2
                if high
                    let stage = 3
                    let next = (lo + hi) / 2
                else
                    let lo = hi
                    let hi = hi + span
                    let widened = widened + 1
                    let next = hi
                end
            else
                if high
                    let hi = next
                else
                    let lo = next
                end
                let halvings = halvings + 1
                let next = (lo + hi) / 2
                if halvings ge 6
                    let done = 1
                end
            end
        end
    end
    if widened gt 4
        echo trip: no bracket within 60 mV of tap 16
        quit 1
    end
    if done eq 0
        let volts = 5 * next
        alter vin dc = $&volts
        resume
    end
end

wrdata guard.txt v(vdd) v(xdut.vdiv) v(xdut.tap1) v(xdut.tap2) v(xdut.tap3) v(xdut.tap4) v(xdut.tap5) v(xdut.tap6) v(xdut.tap7) v(xdut.tap8) v(xdut.tap9) v(xdut.tap10) v(xdut.tap11) v(xdut.tap12) v(xdut.tap13) v(xdut.tap14) v(xdut.tap15) v(xdut.tap16) v(xdut.tap17) v(xdut.tap18) v(xdut.tap19) v(xdut.tap20) v(xdut.tap21) v(xdut.tap22) v(xdut.tap23) v(xdut.tap24) v(xdut.tap25) v(xdut.tap26) v(xdut.tap27) v(xdut.tap28) v(xdut.tap29) v(xdut.tap30) v(xdut.tap31)

* OFFSET
* The trip is referred to VDIV at DC, through the divider's ratio at the
* operating point, and to tap 16 there.
let ratio = v(xdut.vdiv)[0] / v(vin)[0]
let tap_dc = v(xdut.tap16)[0]
let trip = (lo + hi) / 2
let offset16_mv = 1000 * (ratio * 5 * trip - tap_dc)
print offset16_mv
.endc
.end
