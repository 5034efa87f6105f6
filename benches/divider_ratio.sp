Input divider ratio at four input voltages, the converter's 4:1 divider

* The error is referred to VIN, as five times VDIV minus VIN: in mV at the
* two flag trips, and in LSB of 125 mV at the ends of the input range.
Vin vin 0 1.5
Xdivider vin vdiv 0 0 divider_a4_b1_w2p85_l139p635

.control
foreach level 2.5 3.0
    alter vin dc = $level
    op
    let trip_error_mv = 1000 * (5 * v(vdiv) - v(vin))
    let divider_ua = -1e6 * i(vin)
    print trip_error_mv divider_ua
end
foreach level 1.5 5.5
    alter vin dc = $level
    op
    let range_error_lsb = (5 * v(vdiv) - v(vin)) / 0.125
    let divider_ua = -1e6 * i(vin)
    print range_error_lsb divider_ua
end
alter vin dc = 3.0
op
let ratio_error_3v0_pct = 100 * (5 * v(vdiv) / v(vin) - 1)
print ratio_error_3v0_pct
.endc
.end
