proc cabrel::divider_ports {} {
    return {TOP OUT BOT B}
}

# Rows of the divider from the bottom: a dummy, the lower half of the upper
# units, the lower units, the rest of the upper units and a dummy. Returns
# the unit kind of every row.
proc cabrel::divider_order {above below} {
    set under [expr {$above / 2}]
    return [concat D [lrepeat $under A] [lrepeat $below B] \
                [lrepeat [expr {$above - $under}] A] D]
}

# DIVIDER
# Units in series from TOP through the upper units to OUT and through the
# lower units to BOT. The string starts at the top unit and runs down the
# upper units above the lower block, jumps on a lane past the lower block to
# the bottom unit, runs up the rest of the upper units to OUT and on up the
# lower block to BOT. With a single upper unit the lower block runs down from
# OUT instead. Ports TOP OUT BOT B.
proc cabrel::divider {args} {
    set o [options divider {name required above required below required w required l required} $args]
    set name [cell_name divider [dict get $o name]]
    set above [count divider above [dict get $o above] 1 16]
    set below [count divider below [dict get $o below] 1 16]
    set w [res_width divider [dict get $o w]]
    set l [res_length divider [dict get $o l]]

    # STRING IN ROW ORDER
    set order [divider_order $above $below]
    set under [expr {$above / 2}]
    set first_b [expr {$under + 1}]
    set last_b [expr {$under + $below}]
    set top [expr {[llength $order] - 2}]
    set string {}
    for {set r $top} {$r > $last_b} {incr r -1} { lappend string $r }
    if {$under > 0} {
        for {set r 1} {$r <= $last_b} {incr r} { lappend string $r }
    } else {
        for {set r $last_b} {$r >= $first_b} {incr r -1} { lappend string $r }
    }

    # nets along the string, TOP first
    set nets {TOP}
    for {set k 1} {$k < $above} {incr k} { lappend nets NA$k }
    lappend nets OUT
    for {set k 1} {$k < $below} {incr k} { lappend nets NB$k }
    lappend nets BOT

    set left [lrepeat [llength $order] ""]
    set right $left
    set names $left
    set devices {}
    set side L
    set count [dict create A 0 B 0]
    foreach r $string r0 [lrange $nets 0 end-1] r1 [lrange $nets 1 end] {
        set kind [lindex $order $r]
        dict incr count $kind
        set device $kind[dict get $count $kind]
        lset names $r $device
        if {$side eq "L"} {
            lset left $r $r0
            lset right $r $r1
            set side R
        } else {
            lset right $r $r0
            lset left $r $r1
            set side L
        }
        lappend devices [res_device $device $w $l $r0 $r1]
    }

    # dummies tied to the left head next to them
    set last [expr {[llength $order] - 1}]
    foreach r [list 0 $last] next [list 1 [expr {$last - 1}]] device {D1 D2} {
        set net [lindex $left $next]
        lset names $r $device
        lset left $r $net
        lset right $r $net
        lappend devices [res_device $device $w $l $net $net]
    }
    set rows [lmap device $names lnet $left rnet $right { list $device $lnet $rnet }]

    new_cell $name
    set pitch [expr {$w + [rule poly.9]}]
    set column [res_column $rows $w $l $pitch]
    set heads [dict get $column heads]
    set ring [res_ring $column [dict get $column box]]

    # PORTS
    set index 1
    foreach net {TOP OUT BOT} {
        lassign [res_head_of $rows $net] r side
        port_label $net metal1 {*}[head_label_point [dict get $heads $r,$side] $side] $index
        incr index
    }
    port_label B metal1 {*}[dict get $ring label] $index

    return [dict create name $name part divider ports [divider_ports] devices $devices ring $ring \
                order $order pitch $pitch]
}
