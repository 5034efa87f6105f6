namespace eval cells {
    foreach leaf {majority xor2} {
        source [file join [file dirname [info script]] $leaf.tcl]
    }
}

# GRAY SLICE
# The majority gate and the XOR2 abutted on shared tie strips, so their
# wells and p-tap strips merge. The n-tap strips stop short of each cell's
# side, and met1 carries VDD across the joint. The proc draws both cells
# afresh to learn their extents, and make_cells has saved the same cells
# before it.
proc cells::gray_slice {} {
    set tile [cellname list self]
    set records [dict create]
    foreach leaf {majority xor2} {
        cabrel::new_cell $leaf
        dict set records $leaf [cells::$leaf]
    }
    load $tile

    # PLACEMENT
    set x 0
    set placed [dict create]
    foreach {name leaf} {xmajority majority xxor xor2} {
        set ties [dict get $records $leaf ties]
        set origin [expr {$x - [dict get $ties xl]}]
        box values 0 0 0 0
        getcell $leaf child 0 0 parent [cabrel::um $origin] 0
        identify $name
        dict set placed $leaf $origin
        set x [expr {$origin + [dict get $ties xr]}]
    }
    set width $x

    # RAILS
    set ties [dict get $records majority ties]
    set strip [cabrel::ring_width]
    set vss_bottom [dict get $ties vss_bottom]
    set vdd_top [dict get $ties vdd_top]
    cabrel::rect metal1 0 $vss_bottom $width [expr {$vss_bottom + $strip}]
    cabrel::rect metal1 0 [expr {$vdd_top - $strip}] $width $vdd_top

    # PORTS
    # Each label sits on a square of met2 drawn over the leaf cell's own pin,
    # so that it lies on paint of the tile.
    set half [cabrel::track_half]
    set ports {TL majority A T majority B TH majority C C majority Y XA xor2 A XB xor2 B X xor2 Y}
    set index 1
    foreach {name leaf pin} $ports {
        lassign [dict get $records $leaf pins $pin] dx py
        set px [expr {[dict get $placed $leaf] + $dx}]
        cabrel::rect metal2 [expr {$px - $half}] [expr {$py - $half}] [expr {$px + $half}] [expr {$py + $half}]
        cabrel::port_label $name metal2 $px $py $index
        incr index
    }
    cabrel::rail_labels [dict merge $ties [dict create xl 0 xr $width]] $index
    return [dict create name gray_slice ports {TL T TH C XA XB X VDD VSS} width $width \
        height [expr {$vdd_top - $vss_bottom}] vss_bottom $vss_bottom vdd_top $vdd_top]
}
