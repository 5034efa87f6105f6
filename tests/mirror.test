# UNIT ORDER
foreach {ratio order} {
    1 {O R R O}
    2 {O R O}
    3 {O O O R R O O O}
    4 {O O R O O}
} {
    test mirror-order-$ratio "1:$ratio mirror has its reference in the middle" -body {
        cabrel::mirror_order $ratio
    } -result $order
}

# EXTRACTED ROW
# Read back from extraction, left to right: a dummy, then mirror and cascode
# gates of each unit, then a dummy.
proc mirror_gates {devices} {
    lmap device $devices { dict get $device gate }
}

# Mean x of the cascodes whose drain is net, as a fraction sum / count.
proc cascode_centroid {devices net} {
    set sum 0
    set count 0
    foreach device $devices {
        if {[dict get $device gate] eq "VC" && $net in [dict get $device terms]} {
            incr sum [dict get $device x]
            incr count
        }
    }
    return [list $sum $count]
}

proc same_centroid {a b} {
    lassign $a sum_a count_a
    lassign $b sum_b count_b
    expr {$count_a > 0 && $count_b > 0 && $sum_a * $count_b == $sum_b * $count_a}
}

foreach {type ratio} {nmos 1 pmos 2 nmos 3 pmos 4} {
    set name order_mirror_${type}_$ratio
    set units [llength [cabrel::mirror_order $ratio]]
    test mirror-row-$type-$ratio "1:$ratio $type mirror gates in row order" -body {
        cabrel::build . sky130A mirror -name $name -type $type -w 2 -l 1 -ratio $ratio
        mirror_gates [ext_devices [extract_cell $name]]
    } -result [concat S [lrepeat $units IN VC VC IN] S]

    test mirror-centroid-$type-$ratio "1:$ratio $type mirror: reference and outputs share a centroid" -body {
        set devices [ext_devices [extract_cell $name]]
        same_centroid [cascode_centroid $devices IN] [cascode_centroid $devices OUT]
    } -result 1

    test mirror-ratio-$type-$ratio "1:$ratio $type mirror has N output cascodes for each reference cascode" -body {
        set devices [ext_devices [extract_cell $name]]
        lassign [cascode_centroid $devices IN] - references
        lassign [cascode_centroid $devices OUT] - outputs
        expr {$outputs == $ratio * $references}
    } -result 1

    test mirror-dummies-$type-$ratio "1:$ratio $type mirror ends in dummies shorted to S" -body {
        set devices [ext_devices [extract_cell $name]]
        lmap device [list [lindex $devices 0] [lindex $devices end]] {
            list [dict get $device gate] [dict get $device terms]
        }
    } -result {{S {S S}} {S {S S}}}
}

# The centroid test must tell a lopsided row from a good one.
test mirror-centroid-unequal "reference at one end has no common centroid" -body {
    set devices {}
    foreach net {IN OUT OUT OUT} x {0 10 20 30} {
        lappend devices [dict create gate VC terms [list $net x] x $x]
    }
    same_centroid [cascode_centroid $devices IN] [cascode_centroid $devices OUT]
} -result 0

test mirror-centroid-empty "a row with no reference fails the centroid test" -body {
    set devices [list [dict create gate VC terms {OUT x} x 10]]
    same_centroid [cascode_centroid $devices IN] [cascode_centroid $devices OUT]
} -result 0

# NETLIST AGAINST LAYOUT
# Internal nodes carry different names on the two sides, so each device is
# compared with its middle node written as x.
proc plain_terms {terms} {
    lsort [lmap net $terms { expr {$net in {IN OUT S VC} ? $net : "x"} }]
}

foreach {type w l ratio} {nmos 0.42 0.5 2 pmos 8 4 4 pmos 2 1 1} {
    set name netlist_mirror_${type}_$ratio
    test mirror-netlist-$type-$ratio "1:$ratio $type mirror netlist matches its layout device for device" -body {
        cabrel::build . sky130A mirror -name $name -type $type -w $w -l $l -ratio $ratio
        lassign [read_netlist $name.spice] ports written
        set written [lmap device $written {
            lassign $device model terms gate w l
            list $model [plain_terms $terms] $gate $w $l
        }]
        set drawn [lmap device [ext_devices [extract_cell $name]] {
            list [dict get $device model] [plain_terms [dict get $device terms]] [dict get $device gate] \
                [dict get $device w] [dict get $device l]
        }]
        list $ports [expr {[lsort $drawn] eq [lsort $written]}] [llength $drawn]
    } -result [list {IN OUT VC S B} 1 [expr {4 * [llength [cabrel::mirror_order $ratio]] + 2}]]
}

# Each unit's two middle nodes stay apart: the stacks are in parallel, not
# one device of twice the width.
test mirror-middle-nodes "a 1:2 mirror has two middle nodes a unit" -body {
    cabrel::build . sky130A mirror -name middle_nodes -type nmos -w 2 -l 1 -ratio 2
    set lines [extract_cell middle_nodes]
    llength [lsearch -all -inline -not -regexp [ext_nets $lines] {^(IN|OUT|VC|S|B|VSUBS)$}]
} -result 6

# SWEPT MIRRORS IN MAGIC'S RULES
foreach cell [cabrel::sweep] {
    lassign $cell name part options
    if {$part ne "mirror"} { continue }
    test mirror-drc-$name "$name is clean in Magic's rules" -body {
        cabrel::build . sky130A mirror -name $name {*}$options
        drc_count $name
    } -result 0
}

# REFUSED PARAMETERS
foreach {label arguments pattern} {
    ratio-zero      {-type nmos -w 2 -l 1 -ratio 0}     {*-ratio 0 is outside 1 to 16*}
    ratio-past      {-type nmos -w 2 -l 1 -ratio 17}    {*-ratio 17 is outside 1 to 16*}
    ratio-fraction  {-type nmos -w 2 -l 1 -ratio 1.5}   {*-ratio must be a whole number*}
    type            {-type nfet -w 2 -l 1 -ratio 2}     {*-type must be nmos or pmos*}
    w-narrow        {-type pmos -w 0.415 -l 1 -ratio 2} {*-w 0.415 um is below the minimum*}
    l-short         {-type pmos -w 2 -l 0.495 -ratio 2} {*-l 0.495 um is below the minimum*}
    l-grid          {-type pmos -w 2 -l 1.002 -ratio 2} {*off the 0.005 um grid*}
    ratio-missing   {-type pmos -w 2 -l 1}              {*mirror needs -ratio*}
} {
    test mirror-refuse-$label "mirror refuses $label and leaves no layout" -body {
        lassign [refused mirror $arguments] failed mag spice message
        list $failed $mag $spice [string match $pattern $message]
    } -result {1 0 0 1}
}

test mirror-largest-ratio "1:16 is the largest ratio drawn" -body {
    cabrel::build . sky130A mirror -name largest_ratio -type nmos -w 0.42 -l 0.5 -ratio 16
    file exists largest_ratio.mag
} -result 1
