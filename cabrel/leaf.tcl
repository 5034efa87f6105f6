# Width in nm of each of n equal fingers of a device w um wide.
proc cabrel::finger_width {part w fingers} {
    variable device
    set total [length_nm $part w $w $device(w.min) $device(w.max)]
    set n [count $part fingers $fingers 1 64]
    if {$total % ($n * $device(grid))} {
        error "cabrel: $part -w $w um does not split into $n equal fingers on the 0.005 um grid"
    }
    set each [expr {$total / $n}]
    if {$each < $device(w.min)} {
        error "cabrel: $part -w $w um in $n fingers is [expr {$each / 1000.0}] um a finger, below the minimum of [expr {$device(w.min) / 1000.0}] um"
    }
    return $each
}

# Units of a pair along one row, 2 x units of them, where the row must map
# onto itself with A and B exchanged when mirrored about its centre. The left
# half runs A B B A A B B A ..., the right half is its mirror image with A and
# B exchanged. Both sides then share one centroid only when each half holds a
# whole number of A B B A groups, so units must be a multiple of four.
proc cabrel::mirrored_order {units} {
    set units [count order units $units 4 64]
    if {$units % 4} {
        error "cabrel: a mirrored order needs a multiple of four units a side, got $units"
    }
    set half {}
    for {set k 0} {$k < $units} {incr k} {
        lappend half [abba_side $k]
    }
    return [concat $half [lreverse [string map {A B B A} $half]]]
}

# Source or drain region strapped to met1, metal running up to ytop.
proc cabrel::sd_strap_up {cx cy1 cy2 ytop} {
    set half [expr {[rule licon.1] / 2}]
    rect viali [expr {$cx - $half}] $cy1 [expr {$cx + $half}] $cy2
    set wide [via1_half]
    rect metal1 [expr {$cx - $wide}] [expr {$cy1 - [rule m1.5]}] [expr {$cx + $wide}] $ytop
}

# CROSSED BUSES
# Two met2 buses from xleft to xright that exchange tracks at xc. The first
# runs at y1 left of xc and at y2 right of it, the second the other way round.
# The second stays in met2; the first passes under it in met1, between two
# via1 one via pad and one met2 spacing either side of the second's vertical.
proc cabrel::crossed_buses {xleft xright xc y1 y2} {
    set half [track_half]
    set wide [via1_half]
    set pad [via1_pad]
    set step [expr {$pad + [rule m2.2] + $wide}]
    set p1 [expr {$xc - $step}]
    set p2 [expr {$xc + $step}]
    set low [expr {min($y1, $y2)}]
    set high [expr {max($y1, $y2)}]

    # first bus
    rect metal2 $xleft [expr {$y1 - $half}] $p1 [expr {$y1 + $half}]
    via1 $p1 $y1
    rect metal1 [expr {$p1 - $wide}] [expr {$low - $pad}] [expr {$p1 + $wide}] [expr {$high + $pad}]
    rect metal1 [expr {$p1 - $wide}] [expr {$y2 - $pad}] [expr {$p2 + $wide}] [expr {$y2 + $pad}]
    via1 $p2 $y2
    rect metal2 $p2 [expr {$y2 - $half}] $xright [expr {$y2 + $half}]

    # second bus
    rect metal2 $xleft [expr {$y2 - $half}] [expr {$xc + $wide}] [expr {$y2 + $half}]
    rect metal2 [expr {$xc - $wide}] [expr {$low - $half}] [expr {$xc + $wide}] [expr {$high + $half}]
    rect metal2 [expr {$xc - $wide}] [expr {$y1 - $half}] $xright [expr {$y1 + $half}]
    return [list [expr {$p1 - $wide}] [expr {$p2 + $wide}]]
}

# CMOS STACK
# An nmos row at y0 and a pmos row the gap above it on the same gates, each
# gate joined in poly across the gap and contacted just above the nmos row.
# Returns both rows and the gate pads.
proc cabrel::cmos_stack {x0 y0 wn wp l gates gap} {
    set top [expr {$y0 + $wn}]
    set bottom [expr {$top + $gap}]
    set nmos [finger_row nmos $x0 $y0 $wn $l $gates]
    set pmos [finger_row pmos $x0 $bottom $wp $l $gates]
    set pads {}
    foreach span [dict get $nmos gates] {
        lappend pads [gate_contact {*}$span $top]
        lassign $span gx1 gx2
        rect poly $gx1 $top $gx2 $bottom
    }
    return [dict create nmos $nmos pmos $pmos pads $pads]
}

# BODY TIES OF A STACK
# A p-tap strip on VSS below the nmos row and an n-tap strip on VDD above the
# pmos row, with the n-well over the pmos row and its strip. The rows span
# x1 to x2 and the pmos row spans pmos_bottom to pmos_top. Returns the outer
# edges of both strips, the well's sides and the well's box.
proc cabrel::stack_ties {x1 x2 pmos_bottom pmos_top} {
    set well [rule difftap.17]
    set width [ring_width]
    set xl [expr {$x1 - $well}]
    set xr [expr {$x2 + $well}]
    lassign [tie_edges $pmos_top] vss_bottom vdd_top
    edge_strap ptap $xl $vss_bottom $xr [expr {$vss_bottom + $width}]
    edge_strap nwell $x1 [expr {$vdd_top - $width}] $x2 $vdd_top
    set well_box [list $xl [expr {$pmos_bottom - $well}] $xr [expr {$vdd_top + [rule difftap.19]}]]
    rect nwell {*}$well_box
    return [dict create vss_bottom $vss_bottom vdd_top $vdd_top xl $xl xr $xr well_box $well_box]
}

# LOGIC BLOCKS
# A row of blocks from x = 0, each an nmos row under a pmos row on shared
# gates, with the pmos rows wp wide from p_bottom. A block is its nmos width,
# its gates as net and track, and its regions from the left as nmos and pmos
# side. A side is a supply, "-" for a node inside the block, or a net and the
# tracks its strap reaches. A region strap rises from the nmos row or falls
# from the pmos row to a met2 track, and a gate strap runs from its pad up or
# down over its own gate. Where both sides of a region carry one net, one
# strap joins the rows. Where they carry two, the nmos side's track must lie
# below the pmos side's. track is a dict of each track's y. Returns where
# each net reaches each track and the right end of the last block.
proc cabrel::gate_blocks {blocks l wp track p_bottom} {
    set space [rule difftap.15a]
    set wide [via1_half]
    lassign [tie_edges [expr {$p_bottom + $wp}]] vss_bottom vdd_top
    set x 0
    set x2 0
    set reach [dict create]
    foreach block $blocks {
        lassign $block wn gates regions
        set stack [cmos_stack $x 0 $wn $wp $l [llength $gates] [expr {$p_bottom - $wn}]]
        lassign [dict get $stack nmos contact] ny1 ny2
        lassign [dict get $stack pmos contact] py1 py2

        foreach gate $gates pad [dict get $stack pads] {
            lassign $gate net k
            set y [dict get $track $k]
            lassign $pad px1 py
            set gx [mid $px1 [lindex $pad 2]]
            rect metal1 [expr {$gx - $wide}] [expr {min($py, $y)}] [expr {$gx + $wide}] [expr {max($py, $y)}]
            via1 $gx $y
            dict lappend reach "$net $k" $gx
        }

        foreach region $regions cx [dict get $stack nmos sd] {
            lassign $region low high
            set ks {}
            if {$low eq "VSS"} {
                sd_strap $cx $ny1 $ny2 $vss_bottom
            } elseif {$low ne "-" && [lindex $low 0] eq [lindex $high 0]} {
                sd_strap_up $cx $ny1 $ny2 $py1
                sd_strap $cx $py1 $py2 $ny2
                set ks [lrange $low 1 end]
            } elseif {$low ne "-"} {
                set ks [lrange $low 1 end]
                set highest [tcl::mathfunc::max {*}$ks]
                sd_strap_up $cx $ny1 $ny2 [dict get $track $highest]
            }
            foreach k $ks {
                via1 $cx [dict get $track $k]
                dict lappend reach "[lindex $low 0] $k" $cx
            }
            if {$high eq "VDD"} {
                sd_strap_up $cx $py1 $py2 $vdd_top
            } elseif {$high ne "-" && [lindex $low 0] ne [lindex $high 0]} {
                lassign $high net k
                set y [dict get $track $k]
                sd_strap $cx $py1 $py2 $y
                via1 $cx $y
                dict lappend reach "$net $k" $cx
            }
        }
        set x2 [lindex [dict get $stack nmos bbox] 2]
        set x [expr {$x2 + $space}]
    }
    return [dict create reach $reach right $x2]
}

# Track levels of a row of blocks whose nmos rows are wn wide: tracks 1 to
# between in the gap between the rows, the first just above the nmos
# contacts and the last just below the pmos contacts, and tracks up to
# between + above over the pmos row. Returns the tracks' y and the bottom of
# the pmos rows.
proc cabrel::block_levels {wn between above} {
    set wide [via1_half]
    set first [expr {$wn - [rule licon.5a] + $wide}]
    set track [dict create]
    for {set k 1} {$k <= $between + $above} {incr k} {
        dict set track $k [expr {$first + ($k - 1) * [track_pitch]}]
    }
    set p_bottom [expr {[dict get $track $between] + $wide - [rule licon.5a]}]
    return [dict create track $track p_bottom $p_bottom]
}

# Met2 tracks of a row of blocks, each from the first to the last place where
# its net reaches it. Nets in to_left run on to the left edge xl and nets in
# to_right to the right edge xr.
proc cabrel::block_tracks {reach track xl xr to_left to_right} {
    set pad [via1_pad]
    set half [track_half]
    dict for {key xs} $reach {
        lassign $key net k
        set y [dict get $track $k]
        set left [expr {[tcl::mathfunc::min {*}$xs] - $pad}]
        set right [expr {[tcl::mathfunc::max {*}$xs] + $pad}]
        if {$net in $to_left} { set left $xl }
        if {$net in $to_right} { set right $xr }
        rect metal2 $left [expr {$y - $half}] $right [expr {$y + $half}]
    }
}

# LOGIC CELL FROM BLOCKS
# A gate drawn by gate_blocks with every nmos row wn wide, four tracks
# between the rows and three over the pmos row, and its tie strips. Each
# input is a net and its track, run to the left edge, and the output runs to
# the right edge. Ports are labelled in the order inputs, output, VDD, VSS,
# and each pin's point on its met2 track is returned.
proc cabrel::block_cell {blocks wn wp l inputs output} {
    set levels [block_levels $wn 4 3]
    set track [dict get $levels track]
    set p_bottom [dict get $levels p_bottom]
    set drawn [gate_blocks $blocks $l $wp $track $p_bottom]
    set ties [stack_ties 0 [dict get $drawn right] $p_bottom [expr {$p_bottom + $wp}]]
    set xl [dict get $ties xl]
    set xr [dict get $ties xr]
    set names {}
    foreach pin $inputs { lappend names [lindex $pin 0] }
    lassign $output name k
    block_tracks [dict get $drawn reach] $track $xl $xr $names [list $name]

    set half [track_half]
    set pins [dict create]
    foreach pin $inputs {
        dict set pins [lindex $pin 0] [list [expr {$xl + $half}] [dict get $track [lindex $pin 1]]]
    }
    dict set pins $name [list [expr {$xr - $half}] [dict get $track $k]]
    set index 1
    dict for {pin point} $pins {
        port_label $pin metal2 {*}$point $index
        incr index
    }
    rail_labels $ties $index
    return [dict create ports [concat $names $name VDD VSS] pins $pins ties $ties]
}

# Outer edges of the VSS strip under an nmos row at y = 0 and of the VDD
# strip over a pmos row that ends at pmos_top.
proc cabrel::tie_edges {pmos_top} {
    set vss_bottom [expr {-[rule difftap.15b] - [ring_width]}]
    set vdd_top [expr {$pmos_top + [rule difftap.3] + [ring_width]}]
    return [list $vss_bottom $vdd_top]
}

# Length along x of a finger row without bare regions.
proc cabrel::row_width {l gates} {
    return [expr {2 * [sd_end] + $gates * $l + ($gates - 1) * [sd_inner]}]
}

# Tap strip of a cell's edge with its contacts kept clear of the corners,
# as a guard ring keeps them.
proc cabrel::edge_strap {type x1 y1 x2 y2} {
    tap_strip $type $x1 $y1 $x2 $y2 [expr {[ring_width] + [rule licon.7]}]
}

# Length along the gate of a gate pad that carries a port and nothing else.
# The pad that gate_contact paints is under met1.6's 0.083 um2.
proc cabrel::pad_length {} {
    return 400
}

# The hand-drawn leaf cells. cells/NAME.tcl draws each one, and
# cells/NAME.spice holds its netlist.
proc cabrel::leaf_cells {} {
    return {latch inverter nand2 nand3 nor2 majority xor2 dff}
}

# Tiles placed from the leaf cells, drawn after them. cells/NAME.tcl draws
# each one, and cells/NAME.spice holds its netlist.
proc cabrel::leaf_tiles {} {
    return {gray_slice}
}

# Leaf cells and tiles whose netlists instantiate leaf cells, each with the
# cells it instantiates.
proc cabrel::leaf_parts {} {
    return {dff {nand2 inverter} gray_slice {majority xor2}}
}

# Ports of subcircuit name in a SPICE file, in their order.
proc cabrel::subckt_ports {path name} {
    if {[catch {open $path} in]} {
        error "cabrel: cannot read $path"
    }
    set lines [split [read $in] \n]
    close $in
    for {set k 0} {$k < [llength $lines]} {incr k} {
        if {![regexp -nocase {^\s*\.subckt\s+(\S+)(.*)$} [lindex $lines $k] -> cell rest]} {
            continue
        }
        if {$cell ne $name} { continue }
        if {[string match {+*} [string trimleft [lindex $lines $k+1]]]} {
            error "cabrel: $path continues the .subckt line of $name, which is not read"
        }
        set ports {}
        foreach word $rest {
            if {[string match *=* $word]} { break }
            if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $word]} {
                error "cabrel: $path has a port '$word' of $name that is not a net name"
            }
            lappend ports $word
        }
        if {![llength $ports]} {
            error "cabrel: $path gives $name no ports"
        }
        return $ports
    }
    error "cabrel: $path has no subcircuit $name"
}

# GATE PORTS
# Input pins of a logic gate on its gate pads, each pad run up in met1 to
# pad_top and labelled in order from 1. Returns the point of each pin.
proc cabrel::gate_inputs {pads names pad_top} {
    set edge [expr {[rule licon.5c] / 2}]
    set pins [dict create]
    set index 1
    foreach pad $pads name $names {
        lassign $pad px1 py1 px2
        rect metal1 $px1 $py1 $px2 $pad_top
        port_label $name metal1 [mid $px1 $px2] [expr {$pad_top - $edge}] $index
        dict set pins $name [list [mid $px1 $px2] [mid $py1 $pad_top]]
        incr index
    }
    return $pins
}

# Top of a gate's input pins, and the bottom and top of the met1 bridge that
# carries its output above them.
proc cabrel::gate_bridge {pads} {
    set pad_top [expr {[lindex $pads 0 1] + [pad_length]}]
    set bridge [expr {$pad_top + [rule m1.2]}]
    return [list $pad_top $bridge [expr {$bridge + 2 * [via1_half]}]]
}

# VDD and VSS labels on a gate's tie strips, numbered index and index + 1.
proc cabrel::rail_labels {ties index} {
    dict with ties {}
    set edge [expr {[rule licon.5c] / 2}]
    set xm [mid $xl $xr]
    port_label VDD metal1 $xm [expr {$vdd_top - $edge}] $index
    port_label VSS metal1 $xm [expr {$vss_bottom + $edge}] [expr {$index + 1}]
}
