Slice output held through reset and power-down

* The kit's res_xhigh_po body falls to zero resistance near 1.8 kV across a
* 317 um load, which gives the slice a false operating point with the preamp
* some 2,600 V below ground. The operating point is found by source stepping
* alone, as in the offset bench.
.option noopiter gminsteps = 0

* SUPPLY AND INPUTS
* The input swings a quarter LSB either side of tap 16, and changes sign in
* every reset phase and once in power-down.
.param tap = 16
.param swing = 6.25m
Vdd vdd 0 {vdd}
Vtap inn 0 {0.3 + tap * 0.025}
Vstep inp inn pwl(0 {swing} 0.7u {swing} 0.71u {-swing} 1.7u {-swing} 1.71u {swing}
+ 3.0u {swing} 3.01u {-swing} 7.7u {-swing} 7.71u {swing})

* CLOCK AND POWER-DOWN
* The latch evaluates from each falling edge of CLKB. Power-down holds CLKB
* high and pulls the tail source's gate to VDD, as the clock gate and the
* bias cell do. The first decision after power-down waits 2.3 us for the
* tail to return, as the wake-up counter does.
Vclkb clkb 0 pwl(0 {vdd} 0.1u {vdd} 0.101u 0 0.6u 0 0.601u {vdd}
+ 1.1u {vdd} 1.101u 0 1.6u 0 1.601u {vdd}
+ 2.1u {vdd} 2.101u 0 2.6u 0 2.601u {vdd}
+ 7.1u {vdd} 7.101u 0 7.6u 0 7.601u {vdd}
+ 8.1u {vdd} 8.101u 0 8.6u 0 8.601u {vdd})
* The input switches open 20 ns before each falling edge of CLKB and close
* 20 ns after the rising edge, as the control logic's TRK does.
Vtrk trk 0 pwl(0 {vdd} 0.079u {vdd} 0.080u 0 0.620u 0
+ 0.621u {vdd} 1.079u {vdd} 1.080u 0 1.620u 0
+ 1.621u {vdd} 2.079u {vdd} 2.080u 0 2.620u 0
+ 2.621u {vdd} 7.079u {vdd} 7.080u 0 7.620u 0
+ 7.621u {vdd} 8.079u {vdd} 8.080u 0 8.620u 0
+ 8.621u {vdd})
Vtrkb trkb 0 pwl(0 0 0.079u 0 0.080u {vdd} 0.620u {vdd}
+ 0.621u 0 1.079u 0 1.080u {vdd} 1.620u {vdd}
+ 1.621u 0 2.079u 0 2.080u {vdd} 2.620u {vdd}
+ 2.621u 0 7.079u 0 7.080u {vdd} 7.620u {vdd}
+ 7.621u 0 8.079u 0 8.080u {vdd} 8.620u {vdd}
+ 8.621u 0)
Vpd pd 0 pwl(0 0 2.8u 0 2.801u {vdd} 4.8u {vdd} 4.801u 0)
Spd vdd vbp pd 0 pdswitch
.model pdswitch sw vt = 1.5 vh = 0.1 ron = 1k roff = 1e12

* BIAS
Bptat ptat 0 V = 1.0 * (temper + 273.15) / 300.15
Vsense ptat sense 0
Xreference sense 0 0 sky130_fd_pr__res_xhigh_po_0p69 l=317
Fsource vbp 0 Vsense 1
Fcascode vbc 0 Vsense 1
Xmirror mirror vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 m=2
Xmirrorc vbp vbc mirror vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 m=2
Xbias vbc vbc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8

Xdut inp inn clkb trk trkb vbp vbc q qb vdd 0 comparator

.control
save v(q) v(qb) v(vdd)
tran 1n 9u
let half = v(vdd)[0] / 2

* DECISIONS
* Each decision is read 100 ns after the latch starts to evaluate.
let wrong = 0
meas tran decided1 find v(q) at=0.2u
meas tran decided2 find v(q) at=1.2u
meas tran decided3 find v(q) at=2.2u
meas tran decided4 find v(q) at=7.2u
meas tran decided5 find v(q) at=8.2u
if decided1 lt half
    let wrong = wrong + 1
end
if decided2 gt half
    let wrong = wrong + 1
end
if decided3 lt half
    let wrong = wrong + 1
end
if decided4 gt half
    let wrong = wrong + 1
end
if decided5 lt half
    let wrong = wrong + 1
end
print wrong

* HOLD
* Q must keep each decision through the following reset phase, and the third
* through power-down up to the next decision.
let changes = 0
meas tran low1 min v(q) from=0.2u to=1.1u
meas tran high2 max v(q) from=1.2u to=2.1u
meas tran low3 min v(q) from=2.2u to=7.1u
meas tran high4 max v(q) from=7.2u to=8.1u
meas tran low5 min v(q) from=8.2u to=9u
if low1 lt half
    let changes = changes + 1
end
if high2 gt half
    let changes = changes + 1
end
if low3 lt half
    let changes = changes + 1
end
if high4 gt half
    let changes = changes + 1
end
if low5 lt half
    let changes = changes + 1
end
print changes
.endc
.end
