Bias cell wake-up after PD falls, tail current and power-down current

* With the trapezoidal rule the current of the tail's drain source swings
* by about 15 % either way from one step to the next, so every transient
* uses Gear.
.option method=gear

* SUPPLY AND PD
* PD falls at 1 us. The DC value of the source serves the operating points.
Vdd vdd 0 {vdd}
Vcell vdd vdd_cell 0
Vpd pd 0 dc 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)

Xdut pd vbp vbc vdd_cell 0 bias

* TAILS
* 31 slices load VBP and VBC, and one more tail copy is measured.
Xload_source load_middle vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 m=62
Xload_cascode load_drain vbc load_middle vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 m=62
Vload load_drain 0 1.5
Xtail_source tail_middle vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 m=2
Xtail_cascode tail_drain vbc tail_middle vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 m=2
Vtail tail_drain 0 0.5

* STAND-IN
* The law that flash5/sizing.py assumed, 1.0 V x T / 300.15 K across the
* slice's load resistor, printed beside the cell's current.
Bstand_in stand_in 0 V = 1.0 * (temper + 273.15) / 300.15
Vstand_in stand_in stand_in_sense 0
Xstand_in stand_in_sense 0 0 sky130_fd_pr__res_xhigh_po_0p69 l=317

.control
* OPERATING POINTS
op
let tail_ua = 1e6 * i(vtail)
let stand_in_ua = 1e6 * i(vstand_in)
let supply_ua = 1e6 * i(vcell)
print tail_ua stand_in_ua supply_ua
set tail_ua = "$&tail_ua"
let supply = v(vdd)
set supply = "$&supply"
alter vpd dc = $supply
op
let pd_na = 1e9 * i(vcell)
print pd_na

* WAKE-UP
* The tail has woken at the first step of the last stretch that stays within
* 1 % of the operating point with PD low. A tail inside that band with PD
* high, or outside it at the end of the run, gives no figure.
tran 1n 31u 0 10n
let tail = 1e6 * i(vtail)
let half = $supply / 2
meas tran pd_fall when v(pd) = half fall = 1
let outside = abs(tail / $tail_ua - 1) gt 0.01
let last = length(time) - 1
if outside[0] = 0
    echo wakeup: the tail current is within 1 % of its operating point with PD high
else
    if outside[last] = 1
        echo wakeup: the tail current is not within 1 % of its operating point at the end of the run
    else
        let k = last
        while outside[k] = 0
            let k = k - 1
        end
        let wakeup_us = 1e6 * (time[k + 1] - pd_fall)
        print wakeup_us
    end
end
.endc
.end
