# Terminals of every row of a ladder from the bottom: the dummy on BOT, the
# segments from BOT up to TOP, the dummy on TOP.
proc ladder_rows {segments} {
    set nets [list BOT]
    for {set k 1} {$k < $segments} {incr k} { lappend nets T$k }
    lappend nets TOP
    set rows [list {BOT BOT}]
    for {set k 1} {$k <= $segments} {incr k} {
        lappend rows [lsort [lrange $nets $k-1 $k]]
    }
    lappend rows {TOP TOP}
}

# Nets of the first met2 met walking up and down from a tap track at x, no
# further than one track pitch, or "none".
proc beside_track {x y} {
    set half [cabrel::track_half]
    set reach [cabrel::track_pitch]
    set found {}
    foreach step {5 -5} {
        set start [expr {$step > 0 ? $y + $half : $y - $half - 5}]
        set net none
        for {set d 0} {abs($d) <= $reach} {incr d $step} {
            if {"metal2" in [paint_at $x [expr {$start + $d}]]} {
                set net [net_at metal2 $x [expr {$start + $d}]]
                break
            }
        }
        lappend found $net
    }
    return $found
}

# Probes every tap track near its via, in its middle and at the edge.
proc shield_faults {record} {
    set edge [lindex [dict get $record ring outer] 2]
    set faults {}
    foreach tap [dict get $record taps] {
        lassign $tap k x y
        foreach probe [list $x [cabrel::mid $x $edge] [expr {$edge - 10}]] {
            set nets [beside_track $probe $y]
            if {$nets ne {SH SH}} { lappend faults [list T$k $probe $nets] }
        }
    }
    return $faults
}

# PORTS WITHOUT DRAWING
test ladder-ports-two "ports of the shortest ladder" -body {
    cabrel::ladder_ports 2
} -result {TOP BOT T1 SH B}

test ladder-ports-longest "ports of the longest ladder" -body {
    set ports [cabrel::ladder_ports 64]
    list [llength $ports] [lrange $ports end-2 end]
} -result {67 {T63 SH B}}

foreach {case value pattern} {
    one     1   {*-segments 1 is outside 2 to 64}
    above   65  {*-segments 65 is outside 2 to 64}
    garbled 3x  {*-segments must be a whole number, got '3x'}
} {
    test ladder-ports-$case "no ports for $value segments" -body {
        cabrel::ladder_ports $value
    } -returnCodes error -match glob -result $pattern
}

# SWEPT LADDERS
# Each is built and extracted once, then read back.
foreach cell [cabrel::sweep] {
    lassign $cell name part options
    if {$part ne "ladder"} { continue }
    set segments [dict get $options -segments]
    set w [cabrel::res_width ladder [dict get $options -w]]
    set l [cabrel::res_length ladder [dict get $options -l]]

    test ladder-build-$name "$name builds and extracts" -body {
        set ::ladder_record($name) [cabrel::build . sky130A ladder -name $name {*}$options]
        set ::ladder_lines($name) [extract_cell $name]
        file exists $name.mag
    } -result 1

    test ladder-rows-$name "$name has every segment and dummy in order" -body {
        set devices [ext_column $::ladder_lines($name)]
        list [lsort -unique [lmap d $devices { list [dict get $d model] [dict get $d sub] [dict get $d l] }]] \
             [lmap d $devices { dict get $d terms }]
    } -result [list [list [list [cabrel::res_model $w] B $l]] [ladder_rows $segments]]

    test ladder-taps-$name "$name brings each tap to the right edge on a port of its own" -body {
        set record $::ladder_record($name)
        set edge [lindex [dict get $record ring outer] 2]
        set wrong {}
        foreach tap [dict get $record taps] {
            lassign $tap k x y
            # past the via, whose cut is no metal2 to select
            set clear [expr {$x + [cabrel::via1_pad] - 5}]
            foreach probe [list $clear [cabrel::mid $x $edge] [expr {$edge - 5}]] {
                set net [net_at metal2 $probe $y]
                if {$net ne "T$k"} { lappend wrong [list T$k $probe $net] }
            }
        }
        set missing {}
        foreach port [cabrel::ladder_ports $segments] {
            if {$port ni [ext_nets $::ladder_lines($name)]} { lappend missing $port }
        }
        list [llength [dict get $record taps]] $wrong [ext_ports $::ladder_lines($name)] $missing
    } -result [list [expr {$segments - 1}] {} [lsort [cabrel::ladder_ports $segments]] {}]

    test ladder-shields-$name "$name has a shield above and below every tap track" -body {
        load $name
        shield_faults $::ladder_record($name)
    } -result {}

    test ladder-netlist-$name "$name netlist matches its layout device for device" -body {
        lassign [read_netlist $name.spice] ports written
        set drawn [ext_resistors [ext_devices $::ladder_lines($name)]]
        list $ports [expr {[lsort $drawn] eq [lsort $written]}] [llength $drawn]
    } -result [list [cabrel::ladder_ports $segments] 1 [expr {$segments + 2}]]

    test ladder-drc-$name "$name is clean in Magic's rules" -body {
        drc_count $name
    } -result 0
}

# The shield probe must see one missing piece of shield, and the piece it
# cuts off the spine as a net of its own.
test ladder-shield-cut "a shield cut beside one tap is found" -body {
    set record [cabrel::build . sky130A ladder -name shield_cut -segments 4 -w 2.85 -l 5.7]
    lassign [lindex [dict get $record taps] 1] k x y
    set edge [lindex [dict get $record ring outer] 2]
    set cut [cabrel::mid $x $edge]
    set shield [expr {$y + [cabrel::track_pitch]}]
    box values [cabrel::um [expr {$cut - 200}]] [cabrel::um [expr {$shield - 200}]] \
        [cabrel::um [expr {$cut + 200}]] [cabrel::um [expr {$shield + 200}]]
    erase metal2
    lmap fault [shield_faults $record] {
        lassign $fault tap probe nets
        lassign $nets up down
        list $tap [expr {$probe == $cut}] [expr {$up in {none SH} ? $up : "other"}] $down
    }
} -result {{T2 1 none SH} {T2 0 other SH}}

# The row check must see two segments in the wrong order.
test ladder-rows-swapped "two rows swapped do not read as a ladder" -body {
    set rows [ladder_rows 4]
    set swapped [lreplace $rows 2 3 [lindex $rows 3] [lindex $rows 2]]
    expr {$swapped eq $rows}
} -result 0

# REFUSED PARAMETERS
set good {-segments 4 -w 2.85 -l 5.7}
foreach {case arguments pattern} {
    segments-one        {-segments 1}       {*-segments 1 is outside 2 to 64}
    segments-above      {-segments 65}      {*-segments 65 is outside 2 to 64}
    segments-fraction   {-segments 2.5}     {*-segments must be a whole number, got '2.5'}
    w-unlisted          {-w 2.8}            {*-w 2.8 um is not a res_xhigh_po width of the kit*}
    w-below             {-w 0.345}          {*-w 0.345 um is below the minimum of 0.35 um}
    w-above             {-w 5.735}          {*-w 5.735 um is above the maximum of 5.73 um}
    w-offgrid           {-w 2.8525}         {*-w 2.8525 um is off the 0.005 um grid}
    w-garbled           {-w 2.85um}         {*-w must be a length in um, got '2.85um'}
    l-below             {-l 0.505}          {*-l 0.505 um is below the minimum of 0.51 um}
    l-above             {-l 200.005}        {*-l 200.005 um is above the maximum of 200.0 um}
    l-offgrid           {-l 5.7001}         {*-l 5.7001 um is off the 0.005 um grid}
    l-garbled           {-l long}           {*-l must be a length in um, got 'long'}
} {
    test refuse-ladder-$case "ladder refuses $arguments" -body {
        lassign [refused ladder [dict merge $good $arguments]] failed mag spice message
        list $failed $mag $spice [string match $pattern $message]
    } -result {1 0 0 1}
}

test refuse-ladder-missing "ladder refuses a call without -l" -body {
    lassign [refused ladder {-segments 4 -w 2.85}] failed mag spice message
    list $failed $mag $spice $message
} -result {1 0 0 {cabrel: ladder needs -l}}

test refuse-ladder-unknown-option "ladder refuses an option it does not have" -body {
    lassign [refused ladder [dict merge $good {-taps 3}]] failed mag spice message
    list $failed $mag $spice [string match {*has no option '-taps'*} $message]
} -result {1 0 0 1}
