# Met2 buses above and below a row are as tall as a via1 pad, two met2
# spacings apart.
proc cabrel::track_pitch {} {
    return [expr {2 * [via1_pad] + 2 * [rule m2.2]}]
}

proc cabrel::track_half {} {
    return [via1_pad]
}

# Met2 buses of the row's width, one per net, the first centred at first and
# each next one step further (negative step for buses below the row).
# Returns the centre of each bus by net, and the outer edge of the last.
proc cabrel::buses {nets first step xleft xright} {
    set half [track_half]
    set tracks [dict create]
    set y $first
    foreach net $nets {
        dict set tracks $net $y
        rect metal2 $xleft [expr {$y - $half}] $xright [expr {$y + $half}]
        set edge [expr {$step > 0 ? $y + $half : $y - $half}]
        set y [expr {$y + $step}]
    }
    return [list $tracks $edge]
}

# Each gate pad strapped up in met1 to the bus of its net, with a via1 there.
proc cabrel::gate_straps {pads nets tracks} {
    set half [track_half]
    foreach pad $pads net $nets {
        set yc [dict get $tracks $net]
        lassign $pad px1 py1 px2 py2
        rect metal1 $px1 $py1 $px2 [expr {$yc + $half}]
        via1 [mid $px1 $px2] $yc
    }
}

# Port labels of a row's buses in order, then B on the ring. A label sits
# where its bus has no via: above a source or drain region for the buses
# above the row, below a gate for those below.
proc cabrel::bus_labels {nets above track centres spans ring} {
    set index 1
    foreach net $nets {
        set x [expr {$net in $above ? [lindex $centres 1] : [mid {*}[lindex $spans 1]]}]
        port_label $net metal2 $x [dict get $track $net] $index
        incr index
    }
    port_label B metal1 {*}[dict get $ring label] $index
}

# ABBA order of 2 x units gates, units even: A B B A A B B A ... When units is
# a multiple of four, the order runs over pairs of gates that share a drain,
# A A B B B B A A ..., so that the row ends in sources and both drains see the
# same diffusion.
proc cabrel::abba_order {units} {
    set order {}
    for {set j 0} {$j < 2 * $units} {incr j} {
        set k [expr {$units % 4 ? $j : $j / 2}]
        lappend order [abba_side $k]
    }
    return $order
}

# Side of position k in the repeating group A B B A.
proc cabrel::abba_side {k} {
    return [expr {($k % 4 == 0 || $k % 4 == 3) ? "A" : "B"}]
}

# Net of source or drain region k of the ABBA run (k = 0 .. 2 x units).
# Single gates: drains of A at every fourth region, sources in between, drains
# of B halfway. Paired gates: sources at even regions, and each odd region the
# drain of the two gates beside it.
proc cabrel::abba_region_net {k units} {
    if {$units % 4 == 0} {
        if {$k % 2 == 0} { return S }
        return D[lindex [abba_order $units] $k]
    }
    if {$k % 2} { return S }
    return [expr {$k % 4 == 0 ? "DA" : "DB"}]
}

# ABBA PAIR
# Common-centroid pair of equal units in one row, a shorted dummy at each end,
# inside a guard ring that also ties the body: a p-tap ring for nmos and an
# n-well ring for pmos. Ports DA DB GA GB S B.
proc cabrel::pair {args} {
    set o [options pair {name required type required w required l required units required} $args]
    set name [cell_name pair [dict get $o name]]
    lassign [mos_size pair $o] type w l
    set units [count pair units [dict get $o units] 2 64]
    if {$units % 2} {
        error "cabrel: pair -units must be even for a common centroid in one row, got $units"
    }

    new_cell $name
    set order [concat D [abba_order $units] D]
    set gates [llength $order]
    set row [finger_row $type 0 0 $w $l $gates]
    set centres [dict get $row sd]
    set spans [dict get $row gates]
    lassign [dict get $row contact] cy1 cy2
    set box [dict get $row bbox]
    set xleft 0
    set xright [lindex $box 2]

    # region nets, each outer region shorted to its neighbour through a dummy
    set nets {}
    for {set k 0} {$k <= 2 * $units} {incr k} {
        lappend nets [abba_region_net $k $units]
    }
    set end [lindex $nets 0]
    set nets [concat $end $nets $end]

    # SOURCE AND DRAIN BUSES
    set pitch [track_pitch]
    set half [track_half]
    set top [expr {$cy2 + [rule m1.5]}]
    lassign [buses {S DA DB} [expr {[lindex $box 1] - $pitch + $half}] -$pitch $xleft $xright] track bottom
    foreach cx $centres net $nets {
        set yc [dict get $track $net]
        sd_strap $cx $cy1 $cy2 [expr {$yc - $half}]
        via1 $cx $yc
    }
    set box [bbox_union $box [list $xleft $bottom $xright $top]]

    # GATE BUSES
    set pads {}
    foreach span $spans {
        lappend pads [gate_contact {*}$span $w]
    }
    lassign [buses {GA GB} [expr {[lindex $pads 0 3] + $pitch - $half}] $pitch $xleft $xright] gate_track top
    set track [dict merge $track $gate_track]
    gate_straps [lrange $pads 1 end-1] [lmap side [lrange $order 1 end-1] { string cat G $side }] $track
    set box [bbox_union $box [list $xleft 0 $xright $top]]

    # GUARD RING AND DUMMY GATES
    set ring [guard_ring [expr {$type eq "nmos" ? "ptap" : "nwell"}] {*}$box]
    lassign [dict get $ring inner] ix1 iy1 ix2 iy2
    set t [ring_width]
    lassign [lindex $pads 0] px1 py1 px2 py2
    rect metal1 [expr {$ix1 - $t / 2}] $py1 $px2 $py2
    lassign [lindex $pads end] px1 py1 px2 py2
    rect metal1 $px1 $py1 [expr {$ix2 + $t / 2}] $py2

    # PORTS
    bus_labels {DA DB GA GB S} {GA GB} $track $centres $spans $ring

    # DEVICE RECORD
    set model [model $type]
    set devices {}
    set count [dict create A 0 B 0 D 0]
    for {set i 0} {$i < $gates} {incr i} {
        set side [lindex $order $i]
        dict incr count $side
        set left [lindex $nets $i]
        set right [lindex $nets $i+1]
        if {$side eq "D"} {
            lassign [list $end B $end] d g s
        } else {
            lassign [list [expr {$left eq "S" ? $right : $left}] G$side S] d g s
        }
        lappend devices [dict create name $side[dict get $count $side] model $model \
            d $d g $g s $s b B w $w l $l]
    }
    return [dict create name $name part pair ports {DA DB GA GB S B} devices $devices ring $ring]
}
