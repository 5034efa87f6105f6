Power-on reset, assert and release levels of VDD

* VDD rises from 0 V to the point's VDD at 10 mV/us and stays there, then a
* second run starts from that level and falls to 0 V as slowly. A DC sweep
* was not used because its Newton steps jump between the detector's two
* states near the assert level.
Vdd vdd 0 pwl(0 0 {vdd * 100u} {vdd})
Vrefp vrefp 0 pwl(0 1.1)
Xdut vrefp por vdd 0 por

.control
tran 0.1u 380u
let rising = v(por) - 0.5 * v(vdd)
meas tran rising_level find v(vdd) when rising=0 fall=last
set release = "$&rising_level"

* SUPPLY CURRENT
* At the point's VDD with the reset released. The detector stays on in
* power-down, so this current counts against pd_current.
let current = -1e9 * i(vdd)
meas tran supply_average avg current from=370u to=380u
set supply = "$&supply_average"
let top = v(vdd)[length(v(vdd)) - 1]
set top = "$&top"

* FALLING VDD
alter @vdd[pwl] = [ 0 $top 360u 0 ]
tran 0.1u 360u
let falling = v(por) - 0.5 * v(vdd)
meas tran falling_level find v(vdd) when falling=0 rise=1
set assert = "$&falling_level"
* MISSING VREFP
* VREFP falls from 1.1 V in 1 us with VDD steady at the point's level, to
* 0.3 V, where the ladder holds an open VREFP when VREFN is present, and to
* 0 V. The reset must assert in both runs.
set missing = 0
foreach floor 0.3 0
    alter @vdd[pwl] = [ 0 $top 30u $top ]
    alter @vrefp[pwl] = [ 0 1.1 10u 1.1 11u $floor 30u $floor ]
    tran 0.1u 30u
    let held = v(por)[length(v(por)) - 1] gt 0.9 * v(vdd)[length(v(vdd)) - 1]
    if held = 0
        let next = $missing + 1
        set missing = "$&next"
    end
end
echo release_v = $release
echo assert_v = $assert
echo supply_na = $supply
echo vrefp_missing_errors = $missing
.endc
.end
