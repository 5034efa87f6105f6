Comparator offset, trip point of one slice found by bisection

* The study of offset against tap voltage found the largest sigma at tap 1.
.param tap = 1
.param lsb = 0.025

* The kit's res_xhigh_po body falls to zero resistance near 1.8 kV across a
* 317 um load, which gives the slice a false operating point with the preamp
* some 2,600 V below ground. ngspice's first Newton try and its gmin
* stepping both reached it, for two samples of the offset study at tt and
* 125 C, at three taps. Every operating point is therefore found by source
* stepping alone, from a reset circuit, and a run whose preamp output starts
* outside the supply prints no figure.
.option noopiter gminsteps = 0

* SUPPLY AND INPUTS
Vdd vdd 0 {vdd}
Vtap inn 0 {0.3 + tap * lsb}
Vstep inp inn 0
Vclkb clkb 0 pulse({vdd} 0 5n 0.5n 0.5n 100n 200n)
* The input switches open 3 ns before the latch leaves reset, as TRK leads
* CLKB in the control logic.
Vtrk trk 0 pulse({vdd} 0 2n 0.5n 0.5n 100n 200n)
Vtrkb trkb 0 pulse(0 {vdd} 2n 0.5n 0.5n 100n 200n)

* BIAS
* A current proportional to absolute temperature over a res_xhigh_po, as the
* bias cell gives, drawn through a wide-swing reference leg of the tail's size.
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
save v(q) v(vdd) v(xdut.outa)
set broken = 0

* ENDS OF THE BRACKET
* The trip must lie within one LSB at the tap of zero, with the output low
* below it and high above it. Otherwise the run prints no figure. Each
* decision runs 80 ns, because the latch, whose tail now starts from VSS,
* took longer than the 30 ns of the first bench to resolve 0.2 mV at ss,
* 125 C, 3.0 V, and a read before it had resolved moved a sample by 4.7 mV.
set low = -0.025
set high = 0.025
reset
alter vstep dc = $low
tran 0.5n 80n
let decided = v(q)[length(v(q)) - 1] gt v(vdd)[0] / 2
set below = "$&decided"
if v(xdut.outa)[0] lt 0 or v(xdut.outa)[0] gt v(vdd)[0]
    set broken = 1
end
destroy all
reset
alter vstep dc = $high
tran 0.5n 80n
let decided = v(q)[length(v(q)) - 1] gt v(vdd)[0] / 2
set above = "$&decided"
if v(xdut.outa)[0] lt 0 or v(xdut.outa)[0] gt v(vdd)[0]
    set broken = 1
end
destroy all
echo decisions at the ends = $below $above

* BISECTION
if $below = 0 and $above = 1
    repeat 8
        let middle = ($low + $high) / 2
        set middle = "$&middle"
        reset
        alter vstep dc = $middle
        tran 0.5n 80n
        if v(xdut.outa)[0] lt 0 or v(xdut.outa)[0] gt v(vdd)[0]
            set broken = 1
        end
        let decided = v(q)[length(v(q)) - 1] gt v(vdd)[0] / 2
        if decided
            set high = $middle
        else
            set low = $middle
        end
        destroy all
    end
    if $broken = 0
        let offset_mv = 1000 * ($low + $high) / 2
        print offset_mv
    else
        echo offset: a preamp output started outside the supply
    end
else
    echo offset: no trip between $low and $high V
end
.endc
.end
