# ABBA ORDER AND CENTROIDS
# Read back from the extracted layout: gates in order along the row, each
# named by the net on its gate.
proc row_gates {devices} {
    lmap device $devices { dict get $device gate }
}

proc centroid_sum {devices gate} {
    set sum 0
    foreach device $devices {
        if {[dict get $device gate] eq $gate} { incr sum [dict get $device x] }
    }
    return $sum
}

foreach {type units end} {nmos 2 DA pmos 2 DA nmos 4 S pmos 8 S} {
    set name order_${type}_$units
    test pair-order-$type-$units "$type pair of $units units a side in ABBA order" -body {
        cabrel::build . sky130A pair -name $name -type $type -w 2 -l 1 -units $units
        row_gates [ext_devices [extract_cell $name]]
    } -result [concat B [string map {A GA B GB} [cabrel::abba_order $units]] B]

    test pair-centroid-$type-$units "$type pair of $units units a side has one centroid" -body {
        set devices [ext_devices [extract_cell $name]]
        expr {[centroid_sum $devices GA] == [centroid_sum $devices GB]}
    } -result 1

    test pair-dummies-$type-$units "$type pair of $units units a side ends in shorted dummies" -body {
        set devices [ext_devices [extract_cell $name]]
        lmap device [list [lindex $devices 0] [lindex $devices end]] {
            list [dict get $device gate] [dict get $device terms]
        }
    } -result [list [list B [list $end $end]] [list B [list $end $end]]]
}

test pair-abba-order "order of 4 units a side, gates paired on their drains" -body {
    cabrel::abba_order 4
} -result {A A B B B B A A}

test pair-abba-order-single "order of 2 units a side, single gates" -body {
    cabrel::abba_order 2
} -result {A B B A}

# With paired gates both drains cover the same number of inner regions, and
# the row ends in sources.
foreach units {4 8 12} {
    test pair-drain-regions-$units "$units units a side give DA and DB equal regions" -body {
        set regions {}
        for {set k 0} {$k <= 2 * $units} {incr k} {
            lappend regions [cabrel::abba_region_net $k $units]
        }
        list [llength [lsearch -all $regions DA]] [llength [lsearch -all $regions DB]] \
            [lindex $regions 0] [lindex $regions end]
    } -result [list [expr {$units / 2}] [expr {$units / 2}] S S]
}

# The centroid test must tell a broken order from a good one.
test pair-centroid-unequal "ABAB has no common centroid" -body {
    set devices {}
    foreach gate {GA GB GA GB} x {0 10 20 30} {
        lappend devices [dict create gate $gate x $x]
    }
    expr {[centroid_sum $devices GA] == [centroid_sum $devices GB]}
} -result 0

# NETLIST AGAINST LAYOUT
# Every extracted device, with its terminals and size, appears in the
# netlist that cabrel wrote, and no other.
foreach {type w l units} {nmos 0.42 0.5 2 pmos 7.5 2.5 4} {
    set name netlist_$type
    test pair-netlist-$type "$type netlist matches its layout device for device" -body {
        cabrel::build . sky130A pair -name $name -type $type -w $w -l $l -units $units
        lassign [read_netlist $name.spice] ports written
        set drawn [lmap device [ext_devices [extract_cell $name]] {
            list [dict get $device model] [dict get $device terms] [dict get $device gate] \
                [dict get $device w] [dict get $device l]
        }]
        list $ports [expr {[lsort $drawn] eq [lsort $written]}] [llength $drawn]
    } -result [list {DA DB GA GB S B} 1 [expr {2 * $units + 2}]]
}

test pair-rebuild "a part drawn twice in one session keeps only the second drawing" -body {
    cabrel::build . sky130A pair -name rebuilt -type nmos -w 2 -l 1 -units 4
    cabrel::build . sky130A pair -name rebuilt -type nmos -w 2 -l 1 -units 2
    llength [ext_devices [extract_cell rebuilt]]
} -result 6

# ODD SIZES
# Sizes whose halves fall between grid points must still draw clean in
# Magic's rules.
foreach type {nmos pmos} {
    test pair-odd-grid-$type "$type pair of 0.425 by 0.505 um is clean in Magic's rules" -body {
        cabrel::build . sky130A pair -name odd_$type -type $type -w 0.425 -l 0.505 -units 2
        drc_count odd_$type
    } -result 0
}

test drc-count-sees-error "the Magic rule count sees a metal1 sliver" -body {
    scratch_cell sliver
    cabrel::rect metal1 0 0 100 1000
    expr {[drc_count sliver] > 0}
} -result 1
