namespace eval cabrel {
    variable ring_layers
    array set ring_layers {
        ptap,tap    mvpsubdiff
        ptap,cont   mvpsubdiffcont
        nwell,tap   mvnsubdiff
        nwell,cont  mvnsubdiffcont
    }
}

proc cabrel::ring_types {} {
    return {ptap nwell}
}

# Gap between the enclosed box and the inner edge of the ring: the widest of
# the spacings that any layer drawn in the box needs to the tap.
proc cabrel::ring_space {type} {
    switch -- $type {
        ptap  { set tap [rule difftap.15b] }
        nwell { set tap [rule difftap.3] }
        default { error "cabrel: unknown ring type '$type'; known types are [ring_types]" }
    }
    return [expr {max($tap, [rule li.3], [rule m1.2], [rule poly.5])}]
}

proc cabrel::ring_width {} {
    return [expr {[rule licon.1] + 2 * [rule licon.5c]}]
}

# TAP STRIP
# Tap along the longer side of {x1 y1 x2 y2}, one row of contacts down its
# middle ending stop short of either end, li and met1 over its whole length.
proc cabrel::tap_strip {type x1 y1 x2 y2 stop} {
    variable ring_layers
    set c [rule licon.1]
    rect $ring_layers($type,tap) $x1 $y1 $x2 $y2
    rect locali $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    if {$x2 - $x1 >= $y2 - $y1} {
        set cy [expr {[mid $y1 $y2] - $c / 2}]
        set cut [list [expr {$x1 + $stop}] $cy [expr {$x2 - $stop}] [expr {$cy + $c}]]
    } else {
        set cx [expr {[mid $x1 $x2] - $c / 2}]
        set cut [list $cx [expr {$y1 + $stop}] [expr {$cx + $c}] [expr {$y2 - $stop}]]
    }
    rect $ring_layers($type,cont) {*}$cut
    rect viali {*}$cut
}

# GUARD RING
# Tap ring around the box {x1 y1 x2 y2}, contacted all round in li and met1.
# An nwell ring also covers everything it encloses with one n-well.
# Returns the inner and outer edges of the ring and its spacing.
proc cabrel::guard_ring {type x1 y1 x2 y2} {
    variable ring_layers
    set s [ring_space $type]
    set t [ring_width]
    set ix1 [expr {$x1 - $s}]
    set iy1 [expr {$y1 - $s}]
    set ix2 [expr {$x2 + $s}]
    set iy2 [expr {$y2 + $s}]
    set ox1 [expr {$ix1 - $t}]
    set oy1 [expr {$iy1 - $t}]
    set ox2 [expr {$ix2 + $t}]
    set oy2 [expr {$iy2 + $t}]

    # Contacts stop short of the corners so that the cuts of two sides keep
    # their spacing where the sides meet.
    set stop [expr {$t + [rule licon.7]}]
    tap_strip $type $ox1 $oy1 $ox2 $iy1 $stop
    tap_strip $type $ox1 $iy2 $ox2 $oy2 $stop
    tap_strip $type $ox1 $oy1 $ix1 $oy2 $stop
    tap_strip $type $ix2 $oy1 $ox2 $oy2 $stop

    if {$type eq "nwell"} {
        set e [rule difftap.19]
        rect nwell [expr {$ox1 - $e}] [expr {$oy1 - $e}] [expr {$ox2 + $e}] [expr {$oy2 + $e}]
    }
    return [dict create type $type space $s inner [list $ix1 $iy1 $ix2 $iy2] \
                outer [list $ox1 $oy1 $ox2 $oy2] \
                label [list [mid $ox1 $ox2] [expr {$oy1 + [rule licon.5c] / 2}]]]
}

# Ring on its own around an empty box of the given size, port B.
proc cabrel::guard {args} {
    set o [options guard {name required type required width required height required} $args]
    set name [cell_name guard [dict get $o name]]
    set type [dict get $o type]
    ring_space $type
    set smallest [rule difftap.14]
    set width [length_nm guard width [dict get $o width] $smallest 1000000]
    set height [length_nm guard height [dict get $o height] $smallest 1000000]

    new_cell $name
    set ring [guard_ring $type 0 0 $width $height]
    port_label B metal1 {*}[dict get $ring label] 1
    return [dict create name $name part guard ports {B} devices {} ring $ring]
}
