namespace eval cells {}

# The latch is drawn about x = 0. Each block of the left half is drawn once
# with side 1 and once with side -1, which mirrors it onto the right half,
# where INP, OUTN and left become INN, OUTP and right.

proc cells::span {side x1 x2} {
    return [lsort -integer [list [expr {$side * $x1}] [expr {$side * $x2}]]]
}

proc cells::side_rect {side layer x1 y1 x2 y2} {
    lassign [span $side $x1 $x2] a b
    cabrel::rect $layer $a $y1 $b $y2
}

# A finger row whose left edge lies at x0 in the left half. Returns the
# region centres and gate spans in left-half coordinates, left to right as
# seen in the left half.
proc cells::side_row {side type x0 y0 w l gates} {
    set width [cabrel::row_width $l $gates]
    set start [expr {$side > 0 ? $x0 : -($x0 + $width)}]
    set row [cabrel::finger_row $type $start $y0 $w $l $gates]
    if {$side < 0} {
        dict set row sd [lreverse [lmap x [dict get $row sd] { expr {-$x} }]]
        dict set row gates [lreverse [lmap span [dict get $row gates] {
            lassign $span a b
            list [expr {-$b}] [expr {-$a}]
        }]]
    }
    return $row
}

# Gate contact of a left-half gate span; returns the pad in actual
# coordinates.
proc cells::side_pad {side span top} {
    return [cabrel::gate_contact {*}[span $side {*}$span] $top]
}

proc cells::strap_to_track {pad y} {
    lassign $pad px1 py1 px2 py2
    set half [cabrel::track_half]
    cabrel::rect metal1 $px1 [expr {min($py1, $y - $half)}] $px2 [expr {max($py2, $y + $half)}]
    cabrel::via1 [cabrel::mid $px1 $px2] $y
}

# The first source strap of the input row at or past x towards the centre,
# in left-half coordinates.
proc cells::tail_source {sd x} {
    for {set k 1} {$k < [llength $sd] - 1} {incr k 2} {
        if {[lindex $sd $k] >= $x} { return [lindex $sd $k] }
    }
    error "latch: no source strap of the input row lies past $x"
}

# LATCH
proc cells::latch {} {
    set units 4
    set order [cabrel::mirrored_order $units]
    set in_gates [expr {4 * $units + 2}]
    set in_l 1000
    set in_w [cabrel::finger_width latch 48 [expr {2 * $units}]]
    set cross_l 1000
    set cross_w [cabrel::finger_width latch 8 1]
    set tail_l 2000
    set tail_w [cabrel::finger_width latch 2 2]
    set reset_l 800
    set reset_w [cabrel::finger_width latch 1 1]
    set gap 2000

    set pitch [cabrel::track_pitch]
    set half [cabrel::track_half]
    set wide [cabrel::via1_half]
    set margin [cabrel::via1_pad]
    set m15 [cabrel::rule m1.5]
    set end [expr {[cabrel::rule licon.5c] + [cabrel::rule licon.1] / 2}]
    set strip [cabrel::ring_width]

    # LEVELS
    # nmos at the bottom, the cross-coupled pmos and the tail the gap above
    # them, then four met2 buses (VDD, right, left, tail from the bottom up),
    # the input row and its two gate buses.
    set n_top $cross_w
    set p_bottom [expr {$n_top + $gap}]
    set p_top [expr {$p_bottom + $cross_w}]
    set vdd_bus [expr {$p_top + $pitch}]
    set low_bus [expr {$vdd_bus + $pitch}]
    set own_bus [expr {$low_bus + $pitch}]
    set tail_bus [expr {$own_bus + $pitch}]
    set in_bottom [expr {$tail_bus + $pitch}]
    set in_top [expr {$in_bottom + $in_w}]

    # INPUT ROW
    # A dummy at each end, then units of two gates around a drain, sources
    # shared. Drains of the left half's own side run to the nearer bus.
    set in_x0 [expr {-[cabrel::row_width $in_l $in_gates] / 2}]
    set row [cabrel::finger_row pmos $in_x0 $in_bottom $in_w $in_l $in_gates]
    set sd [dict get $row sd]
    lassign [dict get $row contact] cy1 cy2
    for {set k 0} {$k < [llength $sd]} {incr k} {
        set x [lindex $sd $k]
        if {$k % 2 || $k == 0 || $k == [llength $sd] - 1} {
            set y $tail_bus
        } else {
            set unit [lindex $order [expr {($k - 2) / 2}]]
            set y [expr {($unit eq "A") == ($x < 0) ? $own_bus : $low_bus}]
        }
        cabrel::sd_strap $x $cy1 $cy2 [expr {$y - $half}]
        cabrel::via1 $x $y
    }
    set pads {}
    foreach span [dict get $row gates] {
        lappend pads [cabrel::gate_contact {*}$span $in_top]
    }
    set gate_near [expr {[lindex $pads 0 3] + $pitch - $half}]
    set gate_far [expr {$gate_near + $pitch}]
    foreach pad [lrange $pads 1 end-1] unit [concat {*}[lmap u $order { list $u $u }]] {
        set x [cabrel::mid [lindex $pad 0] [lindex $pad 2]]
        strap_to_track $pad [expr {($unit eq "A") == ($x < 0) ? $gate_near : $gate_far}]
    }
    # lvs drops a dummy only when its gate sits on its diffusion's net too,
    # so each dummy pad joins the strap of the end region below it.
    foreach dummy [list [lindex $pads 0] [lindex $pads end]] x [list [lindex $sd 0] [lindex $sd end]] {
        lassign $dummy px1 py1 px2 py2
        cabrel::rect metal1 [expr {min($px1, $x - $wide)}] [expr {$cy2 + $m15}] [expr {max($px2, $x + $wide)}] $py2
    }
    set first [cabrel::mid [lindex $pads 1 0] [lindex $pads 1 2]]
    cabrel::crossed_buses [expr {$first - $margin}] [expr {$margin - $first}] 0 $gate_near $gate_far
    set own [lindex $sd 2]
    cabrel::crossed_buses [expr {$own - $margin}] [expr {$margin - $own}] 0 $own_bus $low_bus
    cabrel::rect metal2 [expr {[lindex $sd 0] - $margin}] [expr {$tail_bus - $half}] \
        [expr {[lindex $sd end] + $margin}] [expr {$tail_bus + $half}]

    # TAIL
    # Two fingers with VDD in the middle. Each drain jogs out to the input
    # row's nearest source strap and runs up with it to the tail bus.
    set tail [cabrel::finger_row pmos [expr {-[cabrel::row_width $tail_l 2] / 2}] $p_bottom $tail_w $tail_l 2]
    lassign [dict get $tail sd] tail_left supply tail_right
    lassign [dict get $tail contact] ty1 ty2
    cabrel::sd_strap_up $supply $ty1 $ty2 [expr {$vdd_bus + $half}]
    cabrel::via1 $supply $vdd_bus
    for {set k 1} {$k < [llength $sd]} {incr k 2} {
        if {[lindex $sd $k] < $tail_left} { set jog [lindex $sd $k] }
    }
    foreach side {1 -1} {
        set drain [expr {$side * $tail_left}]
        cabrel::sd_strap_up $drain $ty1 $ty2 [expr {$ty2 + $m15}]
        side_rect $side metal1 [expr {$jog - $wide}] [expr {$ty1 - $m15}] [expr {$tail_left + $wide}] [expr {$ty2 + $m15}]
        side_rect $side metal1 [expr {$jog - $wide}] [expr {$ty1 - $m15}] [expr {$jog + $wide}] [expr {$tail_bus + $half}]
    }
    set tail_pads [lmap span [dict get $tail gates] { cabrel::gate_contact {*}$span [expr {$p_bottom + $tail_w}] }]

    # CROSS-COUPLED PAIRS AND RESET
    # Each side is one column of an nmos under a pmos on one gate, and a row
    # of three reset nmos beside it, the third joining the tail to the inner
    # node. The pmos source sits under the input row's
    # outermost drain of its own side and rises to meet its strap.
    set cross_x0 [expr {$own - $end}]
    set cross_width [cabrel::row_width $cross_l 1]
    set outer $own
    set inner [expr {$cross_x0 + $cross_width - $end}]
    set reset_x0 [expr {$cross_x0 + $cross_width + [cabrel::rule difftap.15a]}]
    set reset_width [cabrel::row_width $reset_l 3]
    set well [cabrel::rule difftap.17]
    set side_tap [expr {$in_x0 - [cabrel::ring_space nwell]}]
    set vss_top [expr {-[cabrel::rule difftap.15b]}]
    set vss_bottom [expr {$vss_top - $strip}]

    set cross_pads {}
    set reset_pads {}
    foreach side {1 -1} {
        set start [expr {$side > 0 ? $cross_x0 : -($cross_x0 + $cross_width)}]
        set stack [cabrel::cmos_stack $start 0 $cross_w $cross_w $cross_l 1 $gap]
        lassign [dict get $stack nmos contact] ny1 ny2
        lassign [dict get $stack pmos contact] py1 py2
        lappend cross_pads [lindex [dict get $stack pads] 0]
        cabrel::sd_strap [expr {$side * $outer}] $ny1 $ny2 $vss_bottom
        cabrel::sd_strap_up [expr {$side * $outer}] $py1 $py2 [expr {$own_bus + $half}]
        cabrel::sd_strap [expr {$side * $inner}] $ny1 $ny2 [expr {$ny1 - $m15}]
        cabrel::sd_strap_up [expr {$side * $inner}] $py1 $py2 [expr {$py2 + $m15}]
        side_rect $side metal1 [expr {$inner - $wide}] $ny2 [expr {$inner + $wide}] $py1

        set reset [side_row $side nmos $reset_x0 0 $reset_w $reset_l 3]
        lassign [dict get $reset sd] output ground own_node tail_node
        lassign [dict get $reset contact] ry1 ry2
        cabrel::sd_strap [expr {$side * $output}] $ry1 $ry2 [expr {$ry1 - $m15}]
        side_rect $side metal1 [expr {$inner - $wide}] [expr {$ry1 - $m15}] [expr {$output + $wide}] [expr {$ry2 + $m15}]
        cabrel::sd_strap [expr {$side * $ground}] $ry1 $ry2 $vss_bottom
        cabrel::sd_strap_up [expr {$side * $own_node}] $ry1 $ry2 [expr {$own_bus + $half}]
        cabrel::via1 [expr {$side * $own_node}] $own_bus
        # The tail reset rises beside the cross-coupled pmos, jogs towards
        # the centre to a source strap of the input row, which is tail
        # already, and runs up with it, clear of the drain straps between
        # the buses.
        set riser [tail_source $sd $tail_node]
        set turn [expr {$p_top + $m15 + $wide}]
        cabrel::sd_strap_up [expr {$side * $tail_node}] $ry1 $ry2 [expr {$turn + $wide}]
        side_rect $side metal1 [expr {min($tail_node, $riser) - $wide}] [expr {$turn - $wide}] \
            [expr {max($tail_node, $riser) + $wide}] [expr {$turn + $wide}]
        side_rect $side metal1 [expr {$riser - $wide}] [expr {$turn - $wide}] [expr {$riser + $wide}] [expr {$tail_bus + $half}]
        foreach span [dict get $reset gates] {
            lappend reset_pads [side_pad $side $span $reset_w]
        }
    }

    # GATE TRACKS IN THE GAP
    # Each output runs from its drain strap on the upper track to the centre,
    # crosses, and reaches the other side's gate on the lower track.
    set cross_near [expr {[lindex $cross_pads 0 3] + $pitch - $half}]
    set cross_far [expr {$cross_near + $pitch}]
    foreach side {1 -1} pad $cross_pads {
        strap_to_track $pad $cross_near
        cabrel::via1 [expr {$side * $inner}] $cross_far
    }
    set gate_x [cabrel::mid [lindex $cross_pads 0 0] [lindex $cross_pads 0 2]]
    cabrel::crossed_buses [expr {$gate_x - $margin}] [expr {$margin - $gate_x}] 0 $cross_far $cross_near

    # CLKB TRACK
    set clkb [expr {[lindex $reset_pads 0 3] + $pitch - $half}]
    foreach pad [concat $reset_pads $tail_pads] {
        strap_to_track $pad $clkb
    }
    set reach 0
    foreach pad $reset_pads {
        set reach [expr {max($reach, abs([cabrel::mid [lindex $pad 0] [lindex $pad 2]]))}]
    }
    cabrel::rect metal2 [expr {-$reach - $margin}] [expr {$clkb - $half}] [expr {$reach + $margin}] [expr {$clkb + $half}]

    # BODY TIES
    # A p-tap strip on VSS below everything. The n-well holds an n-tap strip
    # on VDD above the gate buses and one down each side, which the VDD bus
    # and the input row's dummy gates reach.
    set tap_top [expr {$gate_far + $half + [cabrel::rule m1.2]}]
    set tap_x1 [expr {$side_tap - $strip}]
    set well_x [expr {$tap_x1 - [cabrel::rule difftap.19]}]
    cabrel::edge_strap ptap $well_x $vss_bottom [expr {-$well_x}] $vss_top
    cabrel::edge_strap nwell $tap_x1 $tap_top [expr {-$tap_x1}] [expr {$tap_top + $strip}]
    foreach side {1 -1} {
        lassign [span $side $tap_x1 $side_tap] a b
        cabrel::edge_strap nwell $a $p_bottom $b $tap_top
    }
    cabrel::rect nwell $well_x [expr {$p_bottom - $well}] [expr {-$well_x}] \
        [expr {$tap_top + $strip + [cabrel::rule difftap.19]}]
    set tap_centre [expr {$tap_x1 + $strip / 2}]
    cabrel::rect metal2 $tap_x1 [expr {$vdd_bus - $half}] [expr {-$tap_x1}] [expr {$vdd_bus + $half}]
    foreach side {1 -1} {
        cabrel::via1 [expr {$side * $tap_centre}] $vdd_bus
    }

    # PORTS
    set label [lindex $sd 3]
    set edge [expr {[cabrel::rule licon.5c] / 2}]
    set gap_label [expr {$n_top + [cabrel::rule licon.9]}]
    cabrel::port_label INP metal2 $label $gate_near 1
    cabrel::port_label INN metal2 [expr {-$label}] $gate_near 2
    cabrel::port_label OUTP metal1 [expr {-$inner}] $gap_label 3
    cabrel::port_label OUTN metal1 $inner $gap_label 4
    cabrel::port_label CLKB metal2 0 $clkb 5
    cabrel::port_label VDD metal1 0 [expr {$tap_top + $strip - $edge}] 6
    cabrel::port_label VSS metal1 0 [expr {$vss_bottom + $edge}] 7

    # The inner nets carry their schematic names, so that a bench can probe
    # them on the extracted layout.
    foreach name {left right} x [list $label [expr {-$label}]] {
        box values [cabrel::um $x] [cabrel::um $own_bus] [cabrel::um $x] [cabrel::um $own_bus]
        label $name c metal2
    }
    box values [cabrel::um $own] [cabrel::um $tail_bus] [cabrel::um $own] [cabrel::um $tail_bus]
    label tail c metal2
    return [dict create name latch ports {INP INN OUTP OUTN CLKB VDD VSS}]
}
