Tap voltages of flash5 at DC

* One operating point of the whole converter with PD low and VIN mid-scale.
* The comparators' inputs load the taps only through gate leakage, so the
* steps are those of the ladder as it sits in place. benches/post/taps.py
* turns the tap lines into the DNL of every step.

Vdd vdd 0 {vdd}
Vrefp vrefp 0 1.1
Vrefn vrefn 0 0.3
Vin vin 0 3.5
Vpd pd 0 0
Vclk clk 0 0

Xdut vin vrefp vrefn clk pd code0 code1 code2 code3 code4 bypass ratio23 vdd 0 flash5

.control
op

* STEPS
* Each step is echoed in microvolts, because echo keeps six digits and a
* tap voltage in volts would lose the last 0.04 % of an LSB.
let below = v(vrefn)
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
    let microvolts = 1e6 * (v(xdut.tap$k) - below)
    echo step $k $&microvolts
    let below = v(xdut.tap$k)
end
let microvolts = 1e6 * (v(vrefp) - below)
echo step 32 $&microvolts

* NODES FOR THE GUARD
let volts = v(vdd)
echo guard vdd $&volts
let volts = v(xdut.vdiv)
echo guard vdiv $&volts
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
    let volts = v(xdut.tap$k)
    echo guard tap$k $&volts
end
.endc
.end
