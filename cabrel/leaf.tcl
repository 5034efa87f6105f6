# FINGERS
# Width in nm of each of n equal fingers of a device W um wide. Every finger
# must lie on the kit's grid and be no narrower than its smallest device.
proc cabrel::finger_width {part w fingers} {
    variable device
    set total [length_nm $part w $w $device(w.min) $device(w.max)]
    set n [count $part fingers $fingers 1 64]
    if {$total % ($n * $device(grid))} {
        error "cabrel: $part -w $w um does not split into $n fingers on the 0.005 um grid"
    }
    set each [expr {$total / $n}]
    if {$each < $device(w.min)} {
        error "cabrel: $part -w $w um in $n fingers gives [expr {$each / 1000.0}] um a finger, below the minimum of [expr {$device(w.min) / 1000.0}] um"
    }
    return $each
}

# MIRRORED ROW
# The mirror image of a list of nets read along a row: the list reversed,
# with every net renamed through swap, a list of pairs that exchange under
# the mirror. A net that swap does not name is its own image.
proc cabrel::mirror_image {nets swap} {
    if {[llength $swap] % 2} {
        error "cabrel: mirror_image takes net pairs, got '$swap'"
    }
    set image [dict create]
    foreach {a b} $swap {
        if {$a eq $b || [dict exists $image $a] || [dict exists $image $b]} {
            error "cabrel: mirror_image names net '$a' or '$b' twice"
        }
        dict set image $a $b
        dict set image $b $a
    }
    return [lmap net [lreverse $nets] {
        expr {[dict exists $image $net] ? [dict get $image $net] : $net}
    }]
}

# A whole row from its left half and the half's mirror image. With odd set,
# the last net of the half lies on the centre line, must be its own image,
# and is not repeated.
proc cabrel::mirrored {half swap {odd 0}} {
    if {!$odd} {
        return [concat $half [mirror_image $half $swap]]
    }
    set centre [lindex $half end]
    if {[mirror_image [list $centre] $swap] ne [list $centre]} {
        error "cabrel: net '$centre' on the centre line must be its own image"
    }
    return [concat $half [mirror_image [lrange $half 0 end-1] $swap]]
}

# SUPPLY STRIPS
# A p-tap strip for VSS whose bottom edge is vss_y and an n-tap strip for
# VDD whose bottom edge is vdd_y, both from x1 to x2, and one n-well from
# well_y up over the VDD strip. Returns each strip and a label point on its
# bare met1.
proc cabrel::supply_strips {x1 x2 vss_y vdd_y well_y} {
    set t [ring_width]
    set stop [rule licon.7]
    tap_strip ptap $x1 $vss_y $x2 [expr {$vss_y + $t}] $stop
    tap_strip nwell $x1 $vdd_y $x2 [expr {$vdd_y + $t}] $stop
    set e [rule difftap.19]
    rect nwell [expr {$x1 - $e}] $well_y [expr {$x2 + $e}] [expr {$vdd_y + $t + $e}]
    set x [mid $x1 $x2]
    set inset [expr {[rule licon.5c] / 2}]
    return [dict create \
        vss [list $x1 $vss_y $x2 [expr {$vss_y + $t}]] \
        vdd [list $x1 $vdd_y $x2 [expr {$vdd_y + $t}]] \
        vss_label [list $x [expr {$vss_y + $inset}]] \
        vdd_label [list $x [expr {$vdd_y + $t - $inset}]]]
}

# Vertical met1 of a strap's width centred on x.
proc cabrel::strap {x y1 y2} {
    set half [via1_half]
    rect metal1 [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# A point on the bare met1 of a gate pad, above its mcon.
proc cabrel::pad_label_point {pad} {
    lassign $pad x1 y1 x2 y2
    return [list [mid $x1 $x2] [expr {$y2 - [rule m1.5] / 2}]]
}

# A gate pad that carries no strap grown upwards in met1 to the smallest
# area of met1.6. Returns the pad as grown.
proc cabrel::pad_to_area {pad} {
    lassign $pad x1 y1 x2 y2
    set width [expr {$x2 - $x1}]
    set height [expr {(([rule m1.6] + $width - 1) / $width + 4) / 5 * 5}]
    if {$y2 - $y1 < $height} {
        set y2 [expr {$y1 + $height}]
        rect metal1 $x1 $y1 $x2 $y2
    }
    return [list $x1 $y1 $x2 $y2]
}

# Bottom of a pmos row above an nmos row whose top is ny2, with gate
# contacts between them. The n-well stands diff/tap.9 off the nmos and
# encloses the pmos by diff/tap.17, and each poly contact keeps its
# clearance to both diffusions.
proc cabrel::pmos_bottom {ny2} {
    set contact [expr {2 * max([rule licon.14], [rule licon.9]) + [rule licon.1]}]
    set well [expr {[rule difftap.9] + [rule difftap.17]}]
    return [expr {$ny2 + max($contact, $well)}]
}
