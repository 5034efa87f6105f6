Slice operating point, gain and headroom at taps 1 and 31

.param lsb = 0.025

* The kit's res_xhigh_po body falls to zero resistance near 1.8 kV across a
* 317 um load, which gives the slice a false operating point with the preamp
* some 2,600 V below ground. The operating point is found by source stepping
* alone, as in the offset bench.
.option noopiter gminsteps = 0

* SUPPLY AND INPUTS
* The latch is held in reset, where it loads the preamp through the whole
* settling time.
Vdd vdd 0 {vdd}
Vtap inn 0 0.325
Vstep inp inn 0 ac 1
Vclkb clkb 0 {vdd}
Vtrk trk 0 {vdd}
Vtrkb trkb 0 0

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
foreach tap 1 31
    let vtap = 0.3 + $tap * 0.025
    alter vtap dc = $&vtap

    * gain over a 1 mV step
    alter vstep dc = 0.5m
    op
    let difference = v(xdut.outb) - v(xdut.outa)
    set plus = "$&difference"
    alter vstep dc = -0.5m
    op
    let difference = v(xdut.outb) - v(xdut.outa)
    let gain = ($plus - difference) / 1m
    print gain

    * pair and tail at balance
    alter vstep dc = 0
    op
    let vsd_v = v(xdut.tail) - v(xdut.outa)
    let headroom_v = v(vdd) - v(xdut.tail)
    let common_v = (v(xdut.outa) + v(xdut.outb)) / 2
    print vsd_v headroom_v common_v

    * input capacitance and output time constant at 100 kHz
    ac lin 1 100k 100k
    let omega = 2 * pi * 100k
    let cin_ff = 1e15 * abs(imag(i(vstep))) / omega
    let output_tau_ns = 1e9 * tan(-1 * cph(v(xdut.outb) - v(xdut.outa))) / omega
    print cin_ff output_tau_ns
    destroy all
end
.endc
.end
