# Paint types in the 5 nm square at x y (nm) of the loaded cell.
proc paint_at {x y} {
    box values [cabrel::um $x] [cabrel::um $y] [cabrel::um [expr {$x + 5}]] [cabrel::um [expr {$y + 5}]]
    select clear
    select area
    set types [lindex [what -list] 0]
    select clear
    return $types
}

proc has_tap {type x y} {
    set layers [dict get {ptap {mvpsubdiff mvpsubdiffcont} nwell {mvnsubdiff mvnsubdiffcont}} $type]
    foreach layer [paint_at $x $y] {
        if {$layer in $layers} { return 1 }
    }
    return 0
}

# Points along the centre line of a ring strip, every 5 nm, once around.
proc ring_path {outer width} {
    lassign $outer x1 y1 x2 y2
    set h [expr {$width / 2}]
    set x1 [expr {$x1 + $h}]
    set y1 [expr {$y1 + $h}]
    set x2 [expr {$x2 - $h}]
    set y2 [expr {$y2 - $h}]
    set points {}
    for {set x $x1} {$x < $x2} {incr x 5} { lappend points $x $y1 }
    for {set y $y1} {$y < $y2} {incr y 5} { lappend points $x2 $y }
    for {set x $x2} {$x > $x1} {incr x -5} { lappend points $x $y2 }
    for {set y $y2} {$y > $y1} {incr y -5} { lappend points $x1 $y }
    return $points
}

# Points on the ring's centre line that carry no tap.
proc ring_gaps {type outer} {
    set gaps {}
    foreach {x y} [ring_path $outer [cabrel::ring_width]] {
        if {![has_tap $type $x $y]} { lappend gaps [list $x $y] }
    }
    return $gaps
}

# A fresh scratch cell with nothing in it.
proc scratch_cell {name} {
    cabrel::new_cell $name
}

# Errors that Magic's rules find in a cell.
proc drc_count {name} {
    load $name
    select top cell
    drc check
    drc catchup
    set count [drc list count total]
    select clear
    return [expr {$count eq "" ? 0 : $count}]
}

# EXTRACTED VIEW
proc extract_cell {name} {
    load $name
    extract no all
    extract all
    set in [open $name.ext]
    set lines [split [read $in] \n]
    close $in
    return $lines
}

# Devices of an .ext file: x, y, model, substrate, gate, terminals, l and w
# in nm, and each terminal's net with its diffusion area and perimeter. A
# resistor's body stands as its gate, and the kit's width-named resistors
# carry no w. l is the one Magic's netlist gives, which adds the offset of
# the model's parameters line (l=l+32 for res_xhigh_po).
proc ext_devices {lines} {
    set offset [dict create]
    foreach line $lines {
        if {[lindex $line 0] ne "parameters"} { continue }
        foreach term [lrange $line 2 end] {
            if {![string match l=* $term]} { continue }
            if {![regexp {^l=l([-+][0-9]+)?$} $term -> shift]} {
                error "unread length in parameters line: $line"
            }
            dict set offset [lindex $line 1] [expr {$shift eq "" ? 0 : $shift}]
        }
    }
    set devices {}
    foreach line $lines {
        if {[lindex $line 0] ne "device"} { continue }
        set fields [lrange $line 2 end]
        lassign $fields model x y
        set rest [lrange $fields 5 end]
        set params {}
        while {[string match *=* [lindex $rest 0]]} {
            lassign [split [lindex $rest 0] =] key value
            dict set params $key $value
            set rest [lrange $rest 1 end]
        }
        if {![dict exists $params l]} { error "no l in device line: $line" }
        set sub [lindex $rest 0]
        set gate [lindex $rest 1]
        set terms {}
        set diffusion {}
        foreach {net length attr} [lrange $rest 4 end] {
            lappend terms $net
            lappend diffusion [list $net $attr]
        }
        if {[llength $terms] != 2} { error "not two terminals in device line: $line" }
        set w [expr {[dict exists $params w] ? [dict get $params w] * 5 : ""}]
        set l [dict get $params l]
        if {[dict exists $offset $model]} { incr l [dict get $offset $model] }
        lappend devices [dict create x $x y $y model $model sub $sub gate $gate \
            terms [lsort $terms] l [expr {$l * 5}] w $w diffusion [lsort $diffusion]]
    }
    return [lsort -integer -index 1 $devices]
}

# Extracted devices bottom to top.
proc ext_column {lines} {
    return [lsort -integer -index 3 [ext_devices $lines]]
}

# Name of the net on layer at the 5 nm square at x y (nm), or "" where the
# layer is not painted.
proc net_at {layer x y} {
    box values [cabrel::um $x] [cabrel::um $y] [cabrel::um [expr {$x + 5}]] [cabrel::um [expr {$y + 5}]]
    select clear
    select area $layer
    if {[catch {getnode} net]} { set net "" }
    select clear
    return $net
}

proc ext_ports {lines} {
    set ports {}
    foreach line $lines {
        if {[lindex $line 0] eq "port"} { lappend ports [lindex $line 1] }
    }
    return [lsort $ports]
}

proc ext_nets {lines} {
    set nets {}
    foreach line $lines {
        if {[lindex $line 0] in {node substrate}} { lappend nets [lindex $line 1] }
    }
    return [lsort $nets]
}

# Subcircuit written by cabrel: ports and one {model terminals gate w l} a
# transistor, {model terminals substrate l} a resistor.
proc read_netlist {path} {
    set in [open $path]
    set lines [split [read $in] \n]
    close $in
    set ports {}
    set devices {}
    foreach line $lines {
        switch -glob -- $line {
            .subckt* { set ports [lrange $line 2 end] }
            X* {
                if {[llength $line] == 6 && [string match l=* [lindex $line 5]]} {
                    lassign $line name r0 r1 sub model l
                    lappend devices [list $model [lsort [list $r0 $r1]] $sub \
                        [expr {round([string range $l 2 end] * 1000)}]]
                    continue
                }
                if {[llength $line] != 8} { error "unread device line in $path: $line" }
                lassign $line name d g s b model w l
                lappend devices [list $model [lsort [list $d $s]] $g \
                    [expr {round([string range $w 2 end] * 1000)}] \
                    [expr {round([string range $l 2 end] * 1000)}]]
            }
        }
    }
    return [list $ports $devices]
}

# Extracted resistors in the form read_netlist gives them.
proc ext_resistors {devices} {
    lmap device $devices {
        list [dict get $device model] [dict get $device terms] [dict get $device sub] [dict get $device l]
    }
}

# REFUSED PARAMETERS
# A refused part must stop with a message and leave no layout, even where an
# earlier build of the same name had written one.
proc refused {part arguments} {
    file delete refused.mag refused.spice
    cabrel::build . sky130A guard -name refused -type ptap -width 1 -height 1
    if {![file exists refused.mag]} { error "the good build of refused wrote no layout" }
    set failed [catch {cabrel::build . sky130A $part -name refused {*}$arguments} message]
    list $failed [file exists refused.mag] [file exists refused.spice] $message
}
