Wide-swing cascode mirror copy error, nmos at the tail size

* VC comes from a long diode-connected nfet on the reference current. The
* output is swept from 0.6 V up to 1.0 V below VDD.
Vdd vdd 0 {vdd}
Xmirror in out vc 0 0 mirror_n_w8_l4_n4
Iref vdd in 1.5u
Xbias vc vc 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4
Ibias vdd vc 1.5u
Vout out 0 0.6

.control
dc vout 0.6 3.6 0.1
let top = v(vdd)[0] - 1.0
let error = 100 * (-i(vout) / (4 * 1.5e-6) - 1)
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
