Bias cell start-up from a VDD ramp of 1 us and of 1 ms

* With the trapezoidal rule the current of the tail's drain source swings
* by about 15 % either way from one step to the next, so every transient
* uses Gear.
.option method=gear
.param rise = 1u

* SUPPLY
Vdd vdd 0 dc {vdd} pwl(0 0 {rise} {vdd})
Vcell vdd vdd_cell 0
Vpd pd 0 0

Xdut pd vbp vbc vdd_cell 0 bias

* TAILS
* 31 slices load VBP and VBC, and one more tail copy is measured.
Xload_source load_middle vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 m=62
Xload_cascode load_drain vbc load_middle vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 m=62
Vload load_drain 0 1.5
Xtail_source tail_middle vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 m=2
Xtail_cascode tail_drain vbc tail_middle vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 m=2
Vtail tail_drain 0 0.5

.control
* The start-up leg draws from VDD through the NOR's enable device and through
* the reference mirror's output units into the sense node, whose only paths
* down are the hold stack and the rearm device.
set probes = ( i(vtail) @m.xdut.xnor_enable.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xhold.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xrearm.msky130_fd_pr__nfet_g5v0d10v5[id] )
save $probes

* OPERATING POINT
op
let dc_ua = 1e6 * i(vtail)
print dc_ua
set dc_ua = "$&dc_ua"
if $dc_ua <= 0
    echo startup: no tail current at the operating point
    quit
end

* FAST RAMP
tran 5n 21u
let last = length(time) - 1
let tail_ua = 1e6 * i(vtail)
let error_1us_pct = 100 * abs(tail_ua[last] / $dc_ua - 1)
let enable = @m.xdut.xnor_enable.msky130_fd_pr__pfet_g5v0d10v5[id]
let hold = @m.xdut.xhold.msky130_fd_pr__nfet_g5v0d10v5[id]
let rearm = @m.xdut.xrearm.msky130_fd_pr__nfet_g5v0d10v5[id]
let leg_1us_na = 1e9 * (abs(enable[last]) + abs(hold[last]) + abs(rearm[last]))
print error_1us_pct leg_1us_na
set error_1us_pct = "$&error_1us_pct"
set leg_1us_na = "$&leg_1us_na"

* SLOW RAMP
alterparam rise = 1m
reset
save $probes
tran 250n 1.02m
let last = length(time) - 1
let tail_ua = 1e6 * i(vtail)
let error_1ms_pct = 100 * abs(tail_ua[last] / $dc_ua - 1)
let enable = @m.xdut.xnor_enable.msky130_fd_pr__pfet_g5v0d10v5[id]
let hold = @m.xdut.xhold.msky130_fd_pr__nfet_g5v0d10v5[id]
let rearm = @m.xdut.xrearm.msky130_fd_pr__nfet_g5v0d10v5[id]
let leg_1ms_na = 1e9 * (abs(enable[last]) + abs(hold[last]) + abs(rearm[last]))
print error_1ms_pct leg_1ms_na

* WORST OF THE TWO RAMPS
let startup_error_pct = max($error_1us_pct, error_1ms_pct)
let startup_leg_na = max($leg_1us_na, leg_1ms_na)
print startup_error_pct startup_leg_na
.endc
.end
