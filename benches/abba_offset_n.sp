ABBA pair offset, smallest nmos

* Both halves are diode-connected and carry equal currents, so their gate
* voltages differ by the threshold mismatch alone.
Vdd vdd 0 {vdd}
Xpair ga gb ga gb 0 0 abba_n_w0p42_l0p5_u2
Ia vdd ga 1u
Ib vdd gb 1u

.control
op
let offset_mv = (v(ga) - v(gb)) * 1000
print offset_mv
.endc
.end
