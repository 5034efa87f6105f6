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

# Devices of an .ext file: x, model, gate, terminals, l and w in nm.
proc ext_devices {lines} {
    set devices {}
    foreach line $lines {
        if {[lindex $line 0] ne "device"} { continue }
        set fields [lrange $line 2 end]
        set model [lindex $fields 0]
        set x [lindex $fields 1]
        set rest [lrange $fields 5 end]
        set params {}
        while {[string match *=* [lindex $rest 0]]} {
            lassign [split [lindex $rest 0] =] key value
            dict set params $key $value
            set rest [lrange $rest 1 end]
        }
        set gate [lindex $rest 1]
        set terms {}
        foreach {net length attr} [lrange $rest 4 end] { lappend terms $net }
        lappend devices [dict create x $x model $model gate $gate terms [lsort $terms] \
            l [expr {[dict get $params l] * 5}] w [expr {[dict get $params w] * 5}]]
    }
    return [lsort -integer -index 1 $devices]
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

# Subcircuit written by cabrel: ports and one {model terminals gate w l} a device.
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
                lassign $line name d g s b model w l
                lappend devices [list $model [lsort [list $d $s]] $g \
                    [expr {round([string range $w 2 end] * 1000)}] \
                    [expr {round([string range $l 2 end] * 1000)}]]
            }
        }
    }
    return [list $ports $devices]
}
