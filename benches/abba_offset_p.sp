ABBA pair offset, pmos at the comparator size

* Both halves are diode-connected and carry equal currents, so their gate
* voltages differ by the threshold mismatch alone.
Vdd vdd 0 {vdd}
Xpair ga gb ga gb vdd vdd abba_p_w7p5_l2p5_u4
Ia ga 0 1u
Ib gb 0 1u

.control
op
let offset_mv = (v(ga) - v(gb)) * 1000
print offset_mv
.endc
.end
