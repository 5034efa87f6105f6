# Units on the way from one net to another through devices given as
# {name terms}, skipping dummies and the devices in skip: the names in order,
# or an error where the string breaks or forks.
proc string_between {devices from to {skip {}}} {
    set used {}
    set net $from
    while {$net ne $to} {
        set next {}
        foreach device $devices {
            lassign $device name terms
            lassign $terms a b
            if {$a eq $b || $name in $used || $name in $skip || $net ni $terms} { continue }
            lappend next $name [expr {$a eq $net ? $b : $a}]
        }
        if {[llength $next] != 2} { error "the string from $from breaks or forks at $net" }
        lassign $next name net
        lappend used $name
    }
    return $used
}

# Kind of every unit from the bottom, given as {index terms}: D for a dummy,
# A on the way from TOP to OUT, B on the way from OUT to BOT.
proc unit_kinds {devices} {
    set upper [string_between $devices TOP OUT]
    set lower [string_between $devices OUT BOT $upper]
    lmap device $devices {
        lassign $device index terms
        expr {$index in $upper ? "A" : ($index in $lower ? "B" : "D")}
    }
}

proc divider_kinds {lines} {
    set index 0
    unit_kinds [lmap device [ext_column $lines] { list [incr index] [dict get $device terms] }]
}

# Devices with every net that is not a port written as *.
proc port_view {devices ports} {
    lsort [lmap device $devices {
        lassign $device model terms sub l
        list $model [lsort [lmap net $terms { expr {$net in $ports ? $net : "*"} }]] $sub $l
    }]
}

# ROW ORDER
foreach {above below order} {
    4 1 {D A A B A A D}
    1 1 {D B A D}
    1 3 {D B B B A D}
    2 3 {D A B B B A D}
    3 2 {D A B B A A D}
} {
    test divider-order-$above-$below "rows of $above over $below" -body {
        cabrel::divider_order $above $below
    } -result $order
}

# The kind check must see a lower unit moved off the middle.
test divider-kinds-moved "2:1 with its lower unit at the top end reads as moved" -body {
    set kinds [unit_kinds {{0 {N1 N1}} {1 {TOP N1}} {2 {N1 OUT}} {3 {BOT OUT}} {4 {BOT BOT}}}]
    list $kinds [expr {$kinds eq [cabrel::divider_order 2 1]}]
} -result {{D A A B D} 0}

test divider-string-broken "a string with a gap fails" -body {
    string_between {{0 {TOP N1}} {1 {N2 OUT}}} TOP OUT
} -returnCodes error -result {the string from TOP breaks or forks at N1}

# UNIT LENGTH
# The converter's unit is 100 kohm at the kit's nominal sheet resistance.
test divider-unit-length "the swept 4:1 unit is 100 kohm by the kit's model" -body {
    set params [file join $env(PDK_ROOT) sky130A libs.tech combined continuous parameters_res_nom.spice]
    set entry [lsearch -inline -index 0 -integer $cabrel::sweep_divider 4]
    lassign $entry above below w l
    set kit [cabrel::res_length_for [cabrel::res_sheet $params] [cabrel::res_width divider $w] 100000]
    list $above $below $w [expr {[cabrel::res_length divider $l] == $kit}]
} -result {4 1 2.85 1}

# SWEPT DIVIDERS
foreach cell [cabrel::sweep] {
    lassign $cell name part options
    if {$part ne "divider"} { continue }
    set above [dict get $options -above]
    set below [dict get $options -below]
    set w [cabrel::res_width divider [dict get $options -w]]
    set l [cabrel::res_length divider [dict get $options -l]]

    test divider-build-$name "$name builds and extracts" -body {
        set ::divider_record($name) [cabrel::build . sky130A divider -name $name {*}$options]
        set ::divider_lines($name) [extract_cell $name]
        file exists $name.mag
    } -result 1

    test divider-rows-$name "$name has its lower units in the middle and a dummy at each end" -body {
        set devices [ext_column $::divider_lines($name)]
        list [lsort -unique [lmap d $devices { list [dict get $d model] [dict get $d sub] [dict get $d l] }]] \
             [divider_kinds $::divider_lines($name)]
    } -result [list [list [list [cabrel::res_model $w] B $l]] [cabrel::divider_order $above $below]]

    test divider-dummies-$name "$name ties each dummy to the unit next to it" -body {
        set devices [ext_column $::divider_lines($name)]
        lmap end {0 end} next {1 end-1} {
            lassign [dict get [lindex $devices $end] terms] a b
            expr {$a eq $b && $a in [dict get [lindex $devices $next] terms]}
        }
    } -result {1 1}

    test divider-ports-$name "$name has the ports TOP OUT BOT B" -body {
        lassign [read_netlist $name.spice] ports
        list [ext_ports $::divider_lines($name)] $ports
    } -result {{B BOT OUT TOP} {TOP OUT BOT B}}

    test divider-netlist-$name "$name netlist matches its layout" -body {
        lassign [read_netlist $name.spice] ports written
        set drawn [ext_resistors [ext_devices $::divider_lines($name)]]
        set index 0
        set named [lmap d $written { list [incr index] [lindex $d 1] }]
        list [expr {[port_view $drawn $ports] eq [port_view $written $ports]}] \
             [llength [set upper [string_between $named TOP OUT]]] \
             [llength [string_between $named OUT BOT $upper]]
    } -result [list 1 $above $below]

    test divider-drc-$name "$name is clean in Magic's rules" -body {
        drc_count $name
    } -result 0
}

# REFUSED PARAMETERS
set good {-above 4 -below 1 -w 2.85 -l 10}
foreach {case arguments pattern} {
    above-zero      {-above 0}      {*-above 0 is outside 1 to 16}
    above-over      {-above 17}     {*-above 17 is outside 1 to 16}
    above-garbled   {-above four}   {*-above must be a whole number, got 'four'}
    below-zero      {-below 0}      {*-below 0 is outside 1 to 16}
    below-over      {-below 17}     {*-below 17 is outside 1 to 16}
    w-unlisted      {-w 1.4}        {*-w 1.4 um is not a res_xhigh_po width of the kit*}
    w-offgrid       {-w 1.4125}     {*-w 1.4125 um is off the 0.005 um grid}
    l-below         {-l 0.505}      {*-l 0.505 um is below the minimum of 0.51 um}
    l-above         {-l 200.005}    {*-l 200.005 um is above the maximum of 200.0 um}
    l-garbled       {-l {}}         {*-l must be a length in um, got ''}
} {
    test refuse-divider-$case "divider refuses $arguments" -body {
        lassign [refused divider [dict merge $good $arguments]] failed mag spice message
        list $failed $mag $spice [string match $pattern $message]
    } -result {1 0 0 1}
}

test refuse-divider-missing "divider refuses a call without -below" -body {
    lassign [refused divider {-above 4 -w 2.85 -l 10}] failed mag spice message
    list $failed $mag $spice $message
} -result {1 0 0 {cabrel: divider needs -below}}

# The smallest legal values are drawn.
test accept-smallest-resistors "ladder of 2 and divider of 1:1 at 0.35 by 0.51 um" -body {
    cabrel::build . sky130A ladder -name smallest_ladder -segments 2 -w 0.35 -l 0.51
    cabrel::build . sky130A divider -name smallest_divider -above 1 -below 1 -w 0.35 -l 0.51
    list [file exists smallest_ladder.mag] [file exists smallest_divider.mag]
} -result {1 1}
