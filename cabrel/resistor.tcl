namespace eval cabrel {
    # res_xhigh_po drawing limits, nm. A head is the 2.0 um contact slot of
    # licon.1c with 80 nm of xpolycontact on either side, which is what
    # Magic's sky130A rules ask the contact to add to the body. When Magic
    # writes GDS it grows the resistor marker that much (reach) into each
    # head, and it extracts l as the marker's length, so a body of length l
    # is painted as xpolyres 2 x reach shorter. The shortest l leaves the
    # 350 nm that the width rule of P+ poly asks of the painted body, which
    # also keeps the slots of the two heads 510 nm apart (licon.2c).
    variable resistor
    array set resistor {
        head    2160
        reach   80
        l.min   510
        l.max   200000
    }

    # Body widths that have a subcircuit of their own in the kit.
    variable res_widths {350 690 1410 2850 5730}
}

proc cabrel::res_model {w} {
    return "sky130_fd_pr__res_xhigh_po_[string map {. p} [um_value $w]]"
}

proc cabrel::res_width {part value} {
    variable res_widths
    set w [length_nm $part w $value [lindex $res_widths 0] [lindex $res_widths end]]
    if {$w ni $res_widths} {
        set known [join [lmap x $res_widths {um_value $x}] {, }]
        error "cabrel: $part -w $value um is not a res_xhigh_po width of the kit; widths are $known um"
    }
    return $w
}

proc cabrel::res_length {part value} {
    variable resistor
    return [length_nm $part l $value $resistor(l.min) $resistor(l.max)]
}

# MODEL RESISTANCE
# Sheet resistance of res_xhigh_po in ohms per square, the leading value of
# its parameter in the kit's file for one corner.
proc cabrel::res_sheet {file} {
    set name sw_sky130_fd_pr__res_xhigh_po_rs
    if {![file readable $file]} {
        error "cabrel: cannot read the kit's resistor parameters from $file"
    }
    set in [open $file]
    set text [read $in]
    close $in
    set pattern [format {^\.param\s+%s\s*=\s*\{([^+*\}]+)} $name]
    if {![regexp -line $pattern $text -> value]
        || ![string is double -strict $value]} {
        error "cabrel: no value of $name in $file"
    }
    return $value
}

# Ohms of one segment at zero bias by the kit's model: a body of rs x leff /
# weff and two heads of 188.2 / (weff + 1.41), lengths in um. The model takes
# a further 0.0672 um off weff below 0.69 um for current crowding.
proc cabrel::res_weff {w} {
    set w [expr {$w / 1000.0}]
    return [expr {$w - 0.056 - 0.0672 * max(0.69 - $w, 0)}]
}

proc cabrel::res_head {w} {
    return [expr {188.2 / ([res_weff $w] + 1.41)}]
}

proc cabrel::res_body {rs w l} {
    return [expr {$rs * ($l / 1000.0 - 0.0592) / [res_weff $w]}]
}

proc cabrel::res_ohms {rs w l} {
    return [expr {2 * [res_head $w] + [res_body $rs $w $l]}]
}

# Body length in nm, on the 5 nm grid, that gives ohms with both heads.
proc cabrel::res_length_for {rs w ohms} {
    set weff [res_weff $w]
    set body [expr {$ohms - 2 * [res_head $w]}]
    if {$rs <= 0 || $body <= 0} {
        error "cabrel: no body length gives $ohms ohms at $rs ohms per square"
    }
    set l [expr {($body * $weff / $rs + 0.0592) * 1000.0}]
    return [expr {5 * round($l / 5.0)}]
}

# RESISTOR SEGMENT
# One body of w x l along x, between xpolycontact heads at x0 and at the far
# end, li, mcon and met1 over each head. Returns both heads as {x1 y1 x2 y2}.
proc cabrel::res_segment {x0 y0 w l} {
    variable resistor
    set head $resistor(head)
    set inset [rule m1.5]
    set y1 $y0
    set y2 [expr {$y0 + $w}]
    set bx1 [expr {$x0 + $head}]
    set bx2 [expr {$bx1 + $l - 2 * $resistor(reach)}]
    rect xpolyres $bx1 $y1 $bx2 $y2
    set heads {}
    foreach hx [list $x0 $bx2] {
        set box [list $hx $y1 [expr {$hx + $head}] $y2]
        rect xpolycontact {*}$box
        rect locali {*}$box
        rect viali [expr {$hx + $inset}] [expr {$y1 + $inset}] \
            [expr {$hx + $head - $inset}] [expr {$y2 - $inset}]
        rect metal1 {*}$box
        lappend heads $box
    }
    return [dict create L [lindex $heads 0] R [lindex $heads 1]]
}

# A point on the bare met1 rim of a head, away from its mcon, for a label.
proc cabrel::head_label_point {box side} {
    lassign $box x1 y1 x2 y2
    set rim [expr {[rule m1.5] / 2}]
    set x [expr {$side eq "L" ? $x1 + $rim : $x2 - $rim}]
    return [list $x [mid $y1 $y2]]
}

# RESISTOR COLUMN
# Equal segments stacked from y = 0 up, one row every pitch. Each row is
# {name left right}, the nets on its two heads. Heads of one net in
# neighbouring rows on the same side are joined in met1 across the gap, and a
# row with one net on both heads is strapped in met1 along its body. A net
# whose heads are still apart gets a met1 lane outside the column on its side,
# one lane a side at most.
proc cabrel::res_column {rows w l pitch} {
    variable resistor
    set xright [expr {2 * ($resistor(head) - $resistor(reach)) + $l}]
    set heads [dict create]
    set group [dict create]
    set r 0
    foreach row $rows {
        lassign $row name left right
        set y [expr {$r * $pitch}]
        set segment [res_segment 0 $y $w $l]
        dict set heads $r,L [dict get $segment L]
        dict set heads $r,R [dict get $segment R]
        dict set group $r,L $r,L
        dict set group $r,R $r,R
        if {$left eq $right} {
            rect metal1 0 $y $xright [expr {$y + $w}]
            dict set group $r,R $r,L
        }
        incr r
    }

    # straps between neighbouring rows
    for {set r 1} {$r < [llength $rows]} {incr r} {
        set below [lindex $rows $r-1]
        set above [lindex $rows $r]
        foreach side {L R} index {1 2} {
            if {[lindex $below $index] ne [lindex $above $index]} { continue }
            lassign [dict get $heads [expr {$r - 1}],$side] x1 y1 x2
            lassign [dict get $heads $r,$side] - - - y2
            rect metal1 $x1 $y1 $x2 $y2
            set from [res_group $group $r,$side]
            set to [res_group $group [expr {$r - 1}],$side]
            dict set group $from $to
        }
    }

    # LANES
    set box [list 0 0 $xright [expr {([llength $rows] - 1) * $pitch + $w}]]
    set lanes [dict create]
    set width [expr {2 * [track_half]}]
    set nets [dict create]
    set r 0
    foreach row $rows {
        foreach side {L R} net [lrange $row 1 2] {
            dict lappend nets $net [list $r $side [res_group $group $r,$side]]
        }
        incr r
    }
    dict for {net places} $nets {
        set reached [dict create]
        foreach place $places {
            lassign $place r side root
            if {![dict exists $reached $root]} { dict set reached $root [list $r $side] }
        }
        if {[dict size $reached] < 2} { continue }
        set sides [lsort -unique [lmap place [dict values $reached] {lindex $place 1}]]
        if {[llength $sides] != 1 || [dict exists $lanes $sides]} {
            error "cabrel: res_column cannot join net $net with one lane on one side"
        }
        set side [lindex $sides 0]
        # A dummy strapped along a body 3 um or wider is huge metal1,
        # which wants met1.3a around it.
        set space [expr {$w < 3000 ? [rule m1.2] : [rule m1.3a]}]
        if {$side eq "L"} {
            set lx2 [expr {-$space}]
            set lx1 [expr {$lx2 - $width}]
        } else {
            set lx1 [expr {$xright + $space}]
            set lx2 [expr {$lx1 + $width}]
        }
        set ys {}
        foreach place [dict values $reached] {
            lassign [dict get $heads [join $place ,]] x1 y1 x2 y2
            lappend ys $y1 $y2
            if {$side eq "L"} {
                rect metal1 $lx1 $y1 $x1 $y2
            } else {
                rect metal1 $x2 $y1 $lx2 $y2
            }
        }
        rect metal1 $lx1 [tcl::mathfunc::min {*}$ys] $lx2 [tcl::mathfunc::max {*}$ys]
        dict set lanes $side [list $net $lx1 $lx2]
        set box [bbox_union $box [list $lx1 0 $lx2 [lindex $box 3]]]
    }
    return [dict create heads $heads lanes $lanes poly [list 0 0 $xright [lindex $box 3]] box $box]
}

proc cabrel::res_group {group key} {
    while {[dict get $group $key] ne $key} {
        set key [dict get $group $key]
    }
    return $key
}

# First head of a net, as {row side}.
proc cabrel::res_head_of {rows net} {
    set r 0
    foreach row $rows {
        foreach side {L R} name [lrange $row 1 2] {
            if {$name eq $net} { return [list $r $side] }
        }
        incr r
    }
    error "cabrel: no head carries net $net"
}

# Ring around a column: the box grown so that the tap keeps poly.9 from the
# resistors as well as the ring's own spacing from everything else.
proc cabrel::res_ring {column box} {
    set grow [expr {max(0, [rule poly.9] - [ring_space ptap])}]
    lassign [dict get $column poly] x1 y1 x2 y2
    set poly [list [expr {$x1 - $grow}] [expr {$y1 - $grow}] [expr {$x2 + $grow}] [expr {$y2 + $grow}]]
    return [guard_ring ptap {*}[bbox_union $box $poly]]
}

proc cabrel::res_device {name w l r0 r1} {
    return [dict create name $name model [res_model $w] r0 $r0 r1 $r1 sub B w $w l $l]
}
