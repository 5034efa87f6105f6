namespace eval cabrel {
    variable layers
    array set layers {
        nmos,diff   mvndiff
        nmos,cont   mvndiffc
        nmos,model  sky130_fd_pr__nfet_g5v0d10v5
        pmos,diff   mvpdiff
        pmos,cont   mvpdiffc
        pmos,model  sky130_fd_pr__pfet_g5v0d10v5
    }
}

proc cabrel::model {type} {
    variable layers
    return $layers($type,model)
}

# Widths of the source and drain regions of a finger row, along the row.
proc cabrel::sd_end {} {
    return [expr {[rule licon.5c] + [rule licon.1] + [rule licon.11]}]
}

proc cabrel::sd_inner {} {
    return [expr {max(2 * [rule licon.11] + [rule licon.1], [rule poly.2])}]
}

# FINGER ROW
# A row of gates across one diffusion strip, source and drain regions shared
# between neighbours. Gates run along y; the diffusion spans y0 to y0 + w.
# Regions listed in bare (0 .. gates) get no contact and are only poly.2 wide,
# for series devices that share their middle node.
# Returns the x centre of every source or drain region (gates + 1 of them),
# the x span of every gate and the drawn bounding box.
proc cabrel::finger_row {type x0 y0 w l gates {bare {}}} {
    variable layers
    set end [sd_end]
    set cut [rule licon.1]
    set y1 $y0
    set y2 [expr {$y0 + $w}]

    set gate_spans {}
    set centres [list [expr {$x0 + [rule licon.5c] + $cut / 2}]]
    set gx [expr {$x0 + $end}]
    for {set k 0} {$k < $gates} {incr k} {
        rect poly $gx [expr {$y1 - [rule poly.8]}] [expr {$gx + $l}] [expr {$y2 + [rule poly.8]}]
        lappend gate_spans [list $gx [expr {$gx + $l}]]
        set region [expr {$k + 1}]
        if {$region == $gates} {
            lappend centres [expr {$gx + $l + [rule licon.11] + $cut / 2}]
            set gx [expr {$gx + $l + $end}]
        } elseif {$region in $bare} {
            lappend centres [expr {$gx + $l + [rule poly.2] / 2}]
            set gx [expr {$gx + $l + [rule poly.2]}]
        } else {
            lappend centres [expr {$gx + $l + [rule licon.11] + $cut / 2}]
            set gx [expr {$gx + $l + [sd_inner]}]
        }
    }
    set x2 $gx
    rect $layers($type,diff) $x0 $y1 $x2 $y2

    # contacts and li over every contacted region
    set cy1 [expr {$y1 + [rule licon.5a]}]
    set cy2 [expr {$y2 - [rule licon.5a]}]
    set region 0
    foreach cx $centres {
        if {$region ni $bare} {
            set cx1 [expr {$cx - $cut / 2}]
            set cx2 [expr {$cx1 + $cut}]
            rect $layers($type,cont) $cx1 $cy1 $cx2 $cy2
            rect locali $cx1 [expr {$cy1 - [rule li.5]}] $cx2 [expr {$cy2 + [rule li.5]}]
        }
        incr region
    }
    return [dict create sd $centres gates $gate_spans contact [list $cy1 $cy2] \
                bbox [list $x0 [expr {$y1 - [rule poly.8]}] $x2 [expr {$y2 + [rule poly.8]}]]]
}

# Source or drain region of a row strapped to met1, metal running down to ybottom.
proc cabrel::sd_strap {cx cy1 cy2 ybottom} {
    set half [expr {[rule licon.1] / 2}]
    rect viali [expr {$cx - $half}] $cy1 [expr {$cx + $half}] $cy2
    set wide [via1_half]
    rect metal1 [expr {$cx - $wide}] $ybottom [expr {$cx + $wide}] [expr {$cy2 + [rule m1.5]}]
}

# GATE CONTACT
# Poly extended from the gate top to a contact, li and mcon stacked on it.
# Returns the met1 pad as {x1 y1 x2 y2}.
proc cabrel::gate_contact {gx1 gx2 diff_top} {
    set cut [rule licon.1]
    set cx [mid $gx1 $gx2]
    set px1 [expr {$cx - $cut / 2}]
    set px2 [expr {$px1 + $cut}]
    set py1 [expr {$diff_top + max([rule licon.14], [rule licon.9])}]
    set py2 [expr {$py1 + $cut}]
    rect poly $gx1 $diff_top $gx2 [expr {$py2 + [rule licon.8a]}]
    rect polycont $px1 $py1 $px2 $py2
    rect locali [expr {$px1 - [rule li.5]}] [expr {$py1 - [rule licon.5a]}] \
        [expr {$px2 + [rule li.5]}] [expr {$py2 + [rule licon.5a]}]
    rect viali $px1 $py1 $px2 $py2
    # The pad's wider enclosure runs along the gate, which keeps it narrow
    # enough to pass a strap between two gates of the shortest length.
    set pad [list [expr {$px1 - [rule ct.4]}] [expr {$py1 - [rule m1.5]}] \
                 [expr {$px2 + [rule ct.4]}] [expr {$py2 + [rule m1.5]}]]
    rect metal1 {*}$pad
    return $pad
}
