namespace eval cells {
    # Nets that exchange places under the latch's mirror.
    variable latch_swap {INP INN OUTP OUTN left right}
}

# Drawn length of a finger row along x.
proc cells::row_length {gates l} {
    return [expr {2 * [cabrel::sd_end] + $gates * $l + ($gates - 1) * [cabrel::sd_inner]}]
}

# The centre of the region nearest x = 0 among those at or left of limit.
proc cells::nearest_left {centres limit} {
    set best ""
    foreach x $centres {
        if {$x <= $limit && ($best eq "" || $x > $best)} { set best $x }
    }
    if {$best eq ""} {
        error "cells: no gate of the input row lies left of $limit nm"
    }
    return $best
}

# A source or drain region strapped to yend, with a via1 onto the bus at y.
proc cells::riser {x contact yend y} {
    cabrel::sd_strap $x {*}$contact $yend
    cabrel::via1 $x $y
}

# STRONGARM LATCH
# Drawn about the centre line x = 0. The right half is the mirror image of
# the left half with INP and INN, OUTP and OUTN, left and right exchanged.
# From the bottom up:
#   VSS strip
#   resets (1 / 0.8 um) outside, cross-coupled nmos (2 x 4 / 1 um) inside
#   CLKB on the resets' pads, then OUTN, the cross-coupled pads and OUTP
#   cross-coupled pmos (2 x 4 / 1 um) on the same poly lines as the nmos
#   left, tail and right buses
#   input pair (8 x 6 / 1 um a side) in common centroid, a dummy at each end
#   with its gate on its tail diffusions
#   INP and INN buses
#   tail device (2 x 1 / 2 um), CLKB bus, VDD strip
proc cells::latch {} {
    variable latch_swap
    set l [cabrel::length_nm latch l 1 500 20000]
    set lreset [cabrel::length_nm latch l 0.8 500 20000]
    set ltail [cabrel::length_nm latch l 2 500 20000]
    set win [cabrel::finger_width latch 48 8]
    set wcross [cabrel::finger_width latch 8 2]
    set wreset [cabrel::finger_width latch 1 1]
    set wtail [cabrel::finger_width latch 2 2]
    cabrel::new_cell latch

    set t [cabrel::ring_width]
    set pitch [cabrel::track_pitch]
    set half [cabrel::track_half]
    set wide [cabrel::via1_half]
    set space [cabrel::rule m1.2]
    set inset [expr {[cabrel::rule licon.5c] + [cabrel::rule licon.1] / 2}]
    set clear [expr {max([cabrel::rule licon.14], [cabrel::rule licon.9])}]
    set cut [cabrel::rule licon.1]

    # ROW NETS
    set input_gates [concat tail [cabrel::mirrored {INP INP INN INN INN INN INP INP} $latch_swap] tail]
    set input_regions [concat tail \
        [cabrel::mirrored {tail left tail right tail right tail left tail} $latch_swap 1] tail]
    set cross_regions [list {VSS OUTN VSS} {left OUTN left}]
    set cross_gates {OUTP OUTP}
    set reset_regions {left VSS OUTN}

    # HEIGHTS
    set reset_y [expr {$t + [cabrel::rule difftap.15b]}]
    set ny2 [expr {$reset_y + $wcross}]
    set outn_y [expr {$ny2 + $half}]
    set outp_y [expr {$outn_y + $pitch}]
    # The pads' contacts sit midway between OUTN and OUTP and keep their
    # clearance to both diffusions as if the nmos ended at cross_base.
    set cross_base [expr {$outn_y + $pitch / 2 - $clear - $cut / 2}]
    set py1 [expr {max($ny2 + [cabrel::rule difftap.9] + [cabrel::rule difftap.17], \
                       $cross_base + 2 * $clear + $cut)}]
    set py2 [expr {$py1 + $wcross}]
    set left_y [expr {$py2 + $half}]
    set tail_y [expr {$left_y + $pitch}]
    set right_y [expr {$tail_y + $pitch}]
    set iy1 [expr {$right_y + $half}]
    set iy2 [expr {$iy1 + $win}]

    # INPUT ROW
    set gates [llength $input_gates]
    set input [cabrel::finger_row pmos [expr {-[row_length $gates $l] / 2}] $iy1 $win $l $gates]
    set input_centres [dict get $input sd]
    set input_contact [dict get $input contact]
    set gate_centres [lmap span [dict get $input gates] { cabrel::mid {*}$span }]
    set input_pads [lmap span [dict get $input gates] { cabrel::gate_contact {*}$span $iy2 }]
    set inp_y [expr {[lindex $input_pads 0 3] + $pitch - $half}]
    set inn_y [expr {$inp_y + $pitch}]

    # TAIL ROW
    # Its VDD straps start a met1 spacing above the INN vias.
    set ty1 [expr {$inn_y + $half + $space + [cabrel::rule m1.5] - [cabrel::rule licon.5a]}]
    set tail [cabrel::finger_row pmos [expr {-[row_length 2 $ltail] / 2}] $ty1 $wtail $ltail 2]
    set ty2 [expr {$ty1 + $wtail}]
    set tail_pads [lmap span [dict get $tail gates] { cabrel::gate_contact {*}$span $ty2 }]
    set clock_high [expr {[lindex $tail_pads 0 3] + $pitch - $half}]
    set vdd_y [expr {$clock_high + $half + $space}]

    # PLACES ALONG X
    # Every strap that rises through the bus band stands at a gate centre of
    # the input row, where no strap of the input row comes down. The
    # cross-coupled rows end at the gates either side of the centre, and the
    # resets' outer regions at the nearest gates that leave diff/tap.15a to
    # the cross-coupled rows.
    set cross_length [row_length 2 $l]
    set reset_length [row_length 2 $lreset]
    set cross_x0 [expr {[lindex $gate_centres [expr {$gates / 2 - 1}]] + $inset - $cross_length}]
    set reach [expr {$cross_x0 - [cabrel::rule difftap.15a] - $reset_length + $inset}]
    set reset_x0 [expr {[nearest_left $gate_centres $reach] - $inset}]
    set edge [expr {[lindex $input_centres end] + 2 * $wide + $space}]

    # CROSS-COUPLED AND RESET ROWS
    # Each half in turn, the right one mirrored with its nets exchanged.
    set sides {}
    foreach side {left right} {
        if {$side eq "left"} {
            set cx $cross_x0
            set rx $reset_x0
            set nets_n [lindex $cross_regions 0]
            set nets_p [lindex $cross_regions 1]
            set nets_g $cross_gates
            set nets_r $reset_regions
        } else {
            set cx [expr {-$cross_x0 - $cross_length}]
            set rx [expr {-$reset_x0 - $reset_length}]
            set nets_n [cabrel::mirror_image [lindex $cross_regions 0] $latch_swap]
            set nets_p [cabrel::mirror_image [lindex $cross_regions 1] $latch_swap]
            set nets_g [cabrel::mirror_image $cross_gates $latch_swap]
            set nets_r [cabrel::mirror_image $reset_regions $latch_swap]
        }
        set nrow [cabrel::finger_row nmos $cx $reset_y $wcross $l 2]
        set prow [cabrel::finger_row pmos $cx $py1 $wcross $l 2]
        set rrow [cabrel::finger_row nmos $rx $reset_y $wreset $lreset 2]
        set pads {}
        foreach span [dict get $nrow gates] {
            lassign $span gx1 gx2
            cabrel::rect poly $gx1 $ny2 $gx2 $py1
            lappend pads [cabrel::gate_contact $gx1 $gx2 $cross_base]
        }
        set reset_pads [lmap span [dict get $rrow gates] {
            cabrel::gate_contact {*}$span [expr {$reset_y + $wreset}]
        }]
        lappend sides [dict create nrow $nrow prow $prow rrow $rrow pads $pads \
            reset_pads $reset_pads nets_n $nets_n nets_p $nets_p nets_g $nets_g nets_r $nets_r]
    }

    # SUPPLIES
    set well_y [expr {$ny2 + [cabrel::rule difftap.9]}]
    set strips [cabrel::supply_strips [expr {-$edge - $half}] [expr {$edge + $half}] 0 $vdd_y $well_y]

    # The VDD strip lies too far from the cross-coupled pmos for the 15 um
    # of LU.3, so an n-tap also runs between their two halves.
    cabrel::tap_strip nwell [expr {-$t / 2}] $py1 [expr {$t / 2}] $py2 [cabrel::rule licon.7]

    # BUSES
    set bus_y [dict create OUTN $outn_y OUTP $outp_y left $left_y right $right_y tail $tail_y \
        INP $inp_y INN $inn_y]
    set input_end [expr {[lindex $input_centres end] + $half}]
    set gate_end [expr {[lindex $gate_centres end-1] + $half}]
    set reset_end [expr {-$reset_x0 - $inset + $half}]
    foreach {net end} [list OUTN $reset_end OUTP $reset_end left $input_end right $input_end \
            tail $input_end INP $gate_end INN $gate_end] {
        set y [dict get $bus_y $net]
        cabrel::rect metal2 -$end [expr {$y - $half}] $end [expr {$y + $half}]
    }
    set clock_low [expr {$reset_y + $wreset + $clear + $cut / 2}]
    foreach y [list $clock_low $clock_high] {
        cabrel::rect metal2 -$edge [expr {$y - $half}] $edge [expr {$y + $half}]
        cabrel::via1 -$edge $y
        cabrel::via1 $edge $y
    }
    foreach x [list -$edge $edge] {
        cabrel::strap $x $clock_low $clock_high
    }

    # STRAPS OF THE INPUT ROW
    # The drain straps all reach down to the left bus and the gate straps
    # all up to the INN bus, so that both nets of each pair carry the same
    # met1 and cross the other's bus once.
    foreach x $input_centres net $input_regions {
        set y [dict get $bus_y $net]
        riser $x $input_contact [expr {$net eq "tail" ? $y - $half : $left_y - $half}] $y
    }
    set k 0
    foreach pad $input_pads net $input_gates {
        lassign $pad px1 pad_bottom px2 pad_top
        if {$net eq "tail"} {
            lassign [lrange $input_centres $k [expr {$k + 1}]] left right
            cabrel::rect metal1 [expr {$left - $wide}] [lindex $input_contact 1] [expr {$right + $wide}] $pad_top
        } else {
            cabrel::rect metal1 $px1 $pad_bottom $px2 [expr {$inn_y + $half}]
            cabrel::via1 [cabrel::mid $px1 $px2] [dict get $bus_y $net]
        }
        incr k
    }

    # STRAPS OF THE TAIL ROW
    lassign [dict get $tail sd] vdd_left tail_drain vdd_right
    set tail_contact [dict get $tail contact]
    foreach x [list $vdd_left $vdd_right] {
        cabrel::sd_strap $x {*}$tail_contact [expr {$vdd_y + $t / 2}]
    }
    cabrel::sd_strap $tail_drain {*}$tail_contact [lindex $input_contact 0]
    foreach pad $tail_pads {
        lassign $pad px1 pad_bottom px2 pad_top
        cabrel::rect metal1 $px1 $pad_bottom $px2 [expr {$clock_high + $half}]
        cabrel::via1 [cabrel::mid $px1 $px2] $clock_high
    }

    # STRAPS OF THE HALVES
    # Drains of the cross-coupled pair run straight from nmos to pmos. OUTN
    # lies below the gate pads and OUTP above them, so each pad reaches its
    # bus over the same length. The resets' OUTN and OUTP straps both reach
    # the OUTP bus, and their left and right straps the right bus.
    foreach side $sides {
        dict with side {
            set ncontact [dict get $nrow contact]
            set pcontact [dict get $prow contact]
            foreach x [dict get $nrow sd] net $nets_n {
                if {$net eq "VSS"} {
                    cabrel::sd_strap $x {*}$ncontact [expr {$t / 2}]
                } else {
                    cabrel::sd_strap $x {*}$ncontact [lindex $pcontact 0]
                    riser $x $pcontact [lindex $ncontact 1] [dict get $bus_y $net]
                }
            }
            foreach x [dict get $prow sd] net $nets_p {
                if {$net in {left right}} {
                    riser $x $pcontact [expr {$right_y + $half}] [dict get $bus_y $net]
                }
            }
            foreach pad $pads net $nets_g {
                lassign $pad px1 pad_bottom px2 pad_top
                set y [dict get $bus_y $net]
                cabrel::rect metal1 $px1 [expr {min($pad_bottom, $y - $half)}] $px2 [expr {max($pad_top, $y + $half)}]
                cabrel::via1 [cabrel::mid $px1 $px2] $y
            }
            set rcontact [dict get $rrow contact]
            foreach x [dict get $rrow sd] net $nets_r {
                switch -- $net {
                    VSS { cabrel::sd_strap $x {*}$rcontact [expr {$t / 2}] }
                    OUTN - OUTP { riser $x $rcontact [expr {$outp_y + $half}] [dict get $bus_y $net] }
                    default { riser $x $rcontact [expr {$right_y + $half}] [dict get $bus_y $net] }
                }
            }
            foreach pad $reset_pads {
                lassign $pad px1 - px2
                cabrel::via1 [cabrel::mid $px1 $px2] $clock_low
            }
        }
    }

    # PORTS
    cells::port_label latch INP metal2 0 $inp_y
    cells::port_label latch INN metal2 0 $inn_y
    cells::port_label latch OUTP metal2 0 $outp_y
    cells::port_label latch OUTN metal2 0 $outn_y
    cells::port_label latch CLKB metal2 0 $clock_high
    cells::port_label latch VDD metal1 {*}[dict get $strips vdd_label]
    cells::port_label latch VSS metal1 {*}[dict get $strips vss_label]
    return [dict create name latch ports [dict get $cells::ports latch]]
}
