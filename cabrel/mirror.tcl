# Units of a 1:N mirror in row order, R for the reference and O for an
# output. The reference sits in the middle: one unit when N is even, two
# when N is odd, with N or 2N outputs split evenly on either side.
proc cabrel::mirror_order {ratio} {
    set references [expr {$ratio % 2 ? 2 : 1}]
    set side [expr {$references * $ratio / 2}]
    return [concat [lrepeat $side O] [lrepeat $references R] [lrepeat $side O]]
}

# Gate and region roles of one unit, left to right: mirror gate, bare middle
# node, cascode gate, drain, cascode gate, bare middle node, mirror gate.
# Units share their source regions.
proc cabrel::mirror_unit_gates {} {
    return {M C C M}
}

# WIDE-SWING CASCODE MIRROR
# One row of series stacks S | mirror | X | cascode | D | cascode | X | mirror | S,
# a shorted dummy at each end, inside a guard ring: a p-tap ring for nmos and
# an n-well ring for pmos. The mirror gates are tied to IN, the cascode gates
# to VC. Ports IN OUT VC S B.
proc cabrel::mirror {args} {
    set o [options mirror {name required type required w required l required ratio required} $args]
    set name [cell_name mirror [dict get $o name]]
    lassign [mos_size mirror $o] type w l
    set ratio [count mirror ratio [dict get $o ratio] 1 16]

    new_cell $name
    set order [mirror_order $ratio]
    set units [llength $order]

    # gate roles and region nets along the row
    set roles [list D]
    set regions [list S S]
    set bare {}
    foreach unit $order {
        lappend roles {*}[mirror_unit_gates]
        set drain [expr {$unit eq "R" ? "IN" : "OUT"}]
        foreach net [list X $drain X S] {
            if {$net eq "X"} { lappend bare [llength $regions] }
            lappend regions $net
        }
    }
    lappend roles D
    lappend regions S
    set gates [llength $roles]

    set row [finger_row $type 0 0 $w $l $gates $bare]
    set centres [dict get $row sd]
    set spans [dict get $row gates]
    lassign [dict get $row contact] cy1 cy2
    set box [dict get $row bbox]
    set xleft 0
    set xright [lindex $box 2]
    set pitch [track_pitch]
    set half [track_half]
    set wide [via1_half]

    # GATE PADS AND BUSES ABOVE
    set pads {}
    foreach span $spans {
        lappend pads [gate_contact {*}$span $w]
    }
    lassign [buses {IN VC} [expr {[lindex $pads 0 3] + $pitch - $half}] $pitch $xleft $xright] track top
    gate_straps [lrange $pads 1 end-1] \
        [lmap role [lrange $roles 1 end-1] { expr {$role eq "M" ? "IN" : "VC"} }] $track

    # SOURCE AND OUTPUT BUSES BELOW
    # Reference drains run up to the IN bus instead, between the gate pads.
    lassign [buses {S OUT} [expr {[lindex $box 1] - $pitch + $half}] -$pitch $xleft $xright] low_track bottom
    set track [dict merge $track $low_track]
    set index 0
    foreach cx $centres net $regions {
        if {$index ni $bare} {
            set yc [dict get $track $net]
            if {$net eq "IN"} {
                set cut [expr {[rule licon.1] / 2}]
                rect viali [expr {$cx - $cut}] $cy1 [expr {$cx + $cut}] $cy2
                rect metal1 [expr {$cx - $wide}] [expr {$cy1 - [rule m1.5]}] [expr {$cx + $wide}] [expr {$yc + $half}]
            } else {
                sd_strap $cx $cy1 $cy2 [expr {$yc - $half}]
            }
            via1 $cx $yc
        }
        incr index
    }

    # DUMMY GATES
    # Each dummy's pad is joined in met1 to the source straps on both sides
    # of it, which holds the dummy off.
    foreach pad [list [lindex $pads 0] [lindex $pads end]] \
            sides [list {0 1} [list [expr {$gates - 1}] $gates]] {
        lassign $pad px1 py1 px2 py2
        lassign [lmap k $sides { lindex $centres $k }] left right
        rect metal1 [expr {$left - $wide}] $cy2 [expr {$right + $wide}] $py2
    }

    # GUARD RING
    set box [list $xleft $bottom $xright $top]
    set ring [guard_ring [expr {$type eq "nmos" ? "ptap" : "nwell"}] {*}$box]

    # PORTS
    bus_labels {IN OUT VC S} {IN VC} $track $centres $spans $ring

    # DEVICE RECORD
    set model [model $type]
    set devices {}
    set count [dict create D 0 M 0 C 0]
    set middle 0
    for {set i 0} {$i < $gates} {incr i} {
        set role [lindex $roles $i]
        set left [lindex $regions $i]
        set right [lindex $regions $i+1]
        dict incr count $role
        switch -- $role {
            D { lassign {S S S} d g s }
            M {
                set s S
                set g IN
                set d x[expr {$left eq "X" ? $middle : [incr middle]}]
            }
            C {
                set g VC
                if {$left eq "X"} {
                    lassign [list $right x$middle] d s
                } else {
                    lassign [list $left x[incr middle]] d s
                }
            }
        }
        lappend devices [dict create name $role[dict get $count $role] model $model \
            d $d g $g s $s b B w $w l $l]
    }
    return [dict create name $name part mirror ports {IN OUT VC S B} devices $devices ring $ring \
                order $order]
}
