Wide-swing cascode mirror copy error, pmos at the preamp tail size

* VC comes from a long diode-connected pfet on the reference current, which
* leaves the mirror devices a few tenths of a volt of drain-source headroom.
* The output is swept over the preamp's common-source range, from 1.0 V up
* to 0.6 V below VDD.
Vdd vdd 0 {vdd}
Xmirror in out vc vdd vdd mirror_p_w8_l4_n4
Iref in 0 1.5u
Xbias vc vc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4
Ibias vc 0 1.5u
Vout out 0 1.0

.control
dc vout 1.0 3.6 0.1
let top = v(vdd)[0] - 0.6
let error = 100 * (i(vout) / (4 * 1.5e-6) - 1)
let k = 0
while k < length(error)
    if v(out)[k] <= top + 1e-6
        let copy_error_pct = error[k]
        print copy_error_pct
    end
    let k = k + 1
end
.endc
.end
