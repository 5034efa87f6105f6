proc cabrel::ladder_ports {segments} {
    set count [count ladder segments $segments 2 64]
    set ports {TOP BOT}
    for {set k 1} {$k < $count} {incr k} {
        lappend ports T$k
    }
    return [concat $ports SH B]
}

# Net below segment k of the ladder (k = 1 next to BOT) and above it.
proc cabrel::ladder_net {k segments} {
    if {$k == 0} { return BOT }
    if {$k == $segments} { return TOP }
    return T$k
}

# LADDER
# Equal segments in series from BOT up to TOP, one row each, junctions on the
# right after odd segments and on the left after even ones, a dummy row at each
# end tied to that end. Each tap leaves on its own met2 track to the right edge
# between two shield tracks, and the shields meet on a met2 spine at the left.
# Ports TOP BOT T1 .. T(S-1) SH B.
proc cabrel::ladder {args} {
    set o [options ladder {name required segments required w required l required} $args]
    set name [cell_name ladder [dict get $o name]]
    set ports [ladder_ports [dict get $o segments]]
    set segments [count ladder segments [dict get $o segments] 2 64]
    set w [res_width ladder [dict get $o w]]
    set l [res_length ladder [dict get $o l]]

    # ROWS
    set rows [list {D1 BOT BOT}]
    set devices [list [res_device D1 $w $l BOT BOT]]
    for {set k 1} {$k <= $segments} {incr k} {
        set lower [ladder_net [expr {$k - 1}] $segments]
        set upper [ladder_net $k $segments]
        if {$k % 2} {
            lappend rows [list R$k $lower $upper]
        } else {
            lappend rows [list R$k $upper $lower]
        }
        lappend devices [res_device R$k $w $l $lower $upper]
    }
    set top_side [expr {$segments % 2 ? "R" : "L"}]
    lappend rows {D2 TOP TOP}
    lappend devices [res_device D2 $w $l TOP TOP]

    # Rows keep poly.9 between bodies, which the kit's KLayout deck applies
    # between two resistors as well, and leave room for a tap track and a
    # shield track.
    set pitch [track_pitch]
    set half [track_half]
    set row_pitch [expr {max($w + [rule poly.9], 2 * $pitch)}]

    new_cell $name
    set column [res_column $rows $w $l $row_pitch]
    set heads [dict get $column heads]
    set box [dict get $column box]

    # TAPS
    set taps {}
    for {set k 1} {$k < $segments} {incr k} {
        set side [expr {$k % 2 ? "R" : "L"}]
        lassign [dict get $heads $k,$side] x1 y1 x2 y2
        set above [lindex [dict get $heads [expr {$k + 1}],$side] 1]
        set x [mid $x1 $x2]
        set y [mid $y2 $above]
        via1 $x $y
        lappend taps [list $k $x $y]
    }

    # SHIELDS
    set spine_x1 0
    set spine_x2 [expr {2 * $half}]
    set shields {}
    foreach tap $taps {
        lassign $tap k x y
        lappend shields [expr {$y - $pitch}] [expr {$y + $pitch}]
    }
    set shield_boxes {}
    set shields [lsort -integer -unique $shields]
    set low [lindex $shields 0]
    set high $low
    foreach y [lrange $shields 1 end] {
        if {$y - $high < 2 * $half + [rule m2.2]} {
            set high $y
        } else {
            lappend shield_boxes [list [expr {$low - $half}] [expr {$high + $half}]]
            set low $y
            set high $y
        }
    }
    lappend shield_boxes [list [expr {$low - $half}] [expr {$high + $half}]]
    set spine [list $spine_x1 [lindex $shield_boxes 0 0] $spine_x2 [lindex $shield_boxes end 1]]
    rect metal2 {*}$spine

    # GUARD RING
    set ring [res_ring $column $box]
    set edge [lindex [dict get $ring outer] 2]
    foreach shield $shield_boxes {
        lassign $shield y1 y2
        rect metal2 $spine_x1 $y1 $edge $y2
    }
    foreach tap $taps {
        lassign $tap k x y
        rect metal2 [expr {$x - [via1_pad]}] [expr {$y - $half}] $edge [expr {$y + $half}]
    }

    # PORTS
    set label_x [expr {$edge - [ring_width] / 2}]
    set index 1
    foreach net {TOP BOT} r [list $segments 1] side [list $top_side L] {
        port_label $net metal1 {*}[head_label_point [dict get $heads $r,$side] $side] $index
        incr index
    }
    foreach tap $taps {
        lassign $tap k x y
        port_label T$k metal2 $label_x $y $index
        incr index
    }
    port_label SH metal2 [mid $spine_x1 $spine_x2] [mid [lindex $spine 1] [lindex $spine 3]] $index
    incr index
    port_label B metal1 {*}[dict get $ring label] $index

    return [dict create name $name part ladder ports $ports devices $devices ring $ring \
                pitch $row_pitch taps $taps shields $shield_boxes spine $spine]
}
