# REFUSED PARAMETERS
# Each case is just past a limit, garbled or missing.

set good {-type nmos -w 0.42 -l 0.5 -units 2}
foreach {case arguments pattern} {
    w-below         {-w 0.415}      {*-w 0.415 um is below the minimum of 0.42 um}
    w-above         {-w 100.005}    {*-w 100.005 um is above the maximum of 100.0 um}
    w-offgrid       {-w 0.4225}     {*off the 0.005 um grid}
    w-garbled       {-w 0.42u}      {*-w must be a length in um, got '0.42u'}
    l-below         {-l 0.495}      {*-l 0.495 um is below the minimum of 0.5 um}
    l-above         {-l 20.005}     {*-l 20.005 um is above the maximum of 20.0 um}
    units-below     {-units 0}      {*-units 0 is outside 2 to 64}
    units-one       {-units 1}      {*-units 1 is outside 2 to 64}
    units-odd       {-units 3}      {*-units must be even*got 3}
    units-above     {-units 66}     {*-units 66 is outside 2 to 64}
    units-fraction  {-units 2.5}    {*-units must be a whole number, got '2.5'}
    units-hex       {-units 0x4}    {*-units must be a whole number, got '0x4'}
    type-unknown    {-type cmos}    {*-type must be nmos or pmos, got 'cmos'}
} {
    test refuse-pair-$case "pair refuses $arguments" -body {
        lassign [refused pair [dict merge $good $arguments]] failed mag spice message
        list $failed $mag $spice [string match $pattern $message]
    } -result {1 0 0 1}
}

test refuse-pair-missing "pair refuses a call without -units" -body {
    lassign [refused pair {-type nmos -w 0.42 -l 0.5}] failed mag spice message
    list $failed $mag $spice $message
} -result {1 0 0 {cabrel: pair needs -units}}

test refuse-pair-unknown-option "pair refuses an option it does not have" -body {
    lassign [refused pair [dict merge $good {-fingers 2}]] failed mag spice message
    list $failed $mag $spice [string match {*has no option '-fingers'*} $message]
} -result {1 0 0 1}

test refuse-pair-odd-arguments "pair refuses an option without a value" -body {
    lassign [refused pair [concat $good -w]] failed mag spice
    list $failed $mag $spice
} -result {1 0 0}

set ring {-type ptap -width 0.29 -height 0.29}
foreach {case arguments pattern} {
    width-below     {-width 0.285}  {*-width 0.285 um is below the minimum of 0.29 um}
    height-below    {-height 0.285} {*-height 0.285 um is below the minimum of 0.29 um}
    height-garbled  {-height two}   {*-height must be a length in um, got 'two'}
    type-unknown    {-type ntap}    {*unknown ring type 'ntap'*}
    type-empty      {-type {}}      {*unknown ring type ''*}
} {
    test refuse-guard-$case "guard refuses $arguments" -body {
        lassign [refused guard [dict merge $ring $arguments]] failed mag spice message
        list $failed $mag $spice [string match $pattern $message]
    } -result {1 0 0 1}
}

test refuse-guard-missing "guard refuses a call without -type" -body {
    lassign [refused guard {-width 1 -height 1}] failed mag spice message
    list $failed $mag $spice $message
} -result {1 0 0 {cabrel: guard needs -type}}

test refuse-kit "a build for the kit nokit is refused" -body {
    file delete refused.mag
    set failed [catch {cabrel::build . nokit pair -name refused {*}$good} message]
    list $failed [file exists refused.mag] $message
} -result {1 0 {cabrel: kit 'nokit' is not supported; cabrel draws for sky130A only}}

test refuse-name "a cell name that is not one is refused" -body {
    set failed [catch {cabrel::build . sky130A pair -name {bad name} {*}$good} message]
    list $failed $message
} -result {1 {cabrel: pair -name 'bad name' is not a cell name}}

# The smallest legal values are drawn.
test accept-smallest "pair at 0.42 by 0.5 um, 2 units a side, and ring around 0.29 um" -body {
    cabrel::build . sky130A pair -name smallest_pair {*}$good
    cabrel::build . sky130A guard -name smallest_ring {*}$ring
    list [file exists smallest_pair.mag] [file exists smallest_ring.mag]
} -result {1 1}
