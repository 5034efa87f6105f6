# Every coordinate in cabrel is an integer number of nanometres.

proc cabrel::um {nm} {
    return [format %.3fum [expr {$nm / 1000.0}]]
}

proc cabrel::rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Start a cell afresh. A cell of the same name drawn earlier in this Magic
# session stays in memory, so load alone would paint over its old geometry.
# A cell not in memory yet is created empty first, because load would read a
# cell of that name from the kit's libraries on Magic's search path (the
# SRAM macros hold a dff).
proc cabrel::new_cell {name} {
    if {[cellname list exists $name] eq "0"} {
        cellname create $name
    }
    load $name -silent
    select top cell
    select clear
    select area
    delete
    select clear
}

# Midpoint of a and b, on the 5 nm grid.
proc cabrel::mid {a b} {
    return [expr {$a + (($b - $a) / 10) * 5}]
}

proc cabrel::bbox_union {a b} {
    if {$a eq ""} { return $b }
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [list [expr {min($ax1, $bx1)}] [expr {min($ay1, $by1)}] \
                [expr {max($ax2, $bx2)}] [expr {max($ay2, $by2)}]]
}

# Label a port on metal in the top cell. The label sits on a bare piece of the
# metal, because Magic moves a label that lands on a via to the via layer.
proc cabrel::port_label {name layer x y index} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make $index
}

# VIA1
# Magic paints via1 with its met1 enclosure included, so its square is
# via.1a plus 2 x via.4a. The pads reach via.5a past the cut along one axis.
proc cabrel::via1_half {} {
    return [expr {([rule via.1a] + 2 * [rule via.4a]) / 2}]
}

proc cabrel::via1_pad {} {
    return [expr {[rule via.1a] / 2 + [rule via.5a]}]
}

# One via1 centred on a point, with met1 and met2 pads around it.
proc cabrel::via1 {x y} {
    set half [via1_half]
    set pad [via1_pad]
    rect metal1 [expr {$x - $half}] [expr {$y - $pad}] [expr {$x + $half}] [expr {$y + $pad}]
    rect metal2 [expr {$x - $pad}] [expr {$y - $half}] [expr {$x + $pad}] [expr {$y + $half}]
    rect via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}
