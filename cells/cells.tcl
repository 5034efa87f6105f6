namespace eval cells {
    variable home [file dirname [file normalize [info script]]]
    # Leaf cells and their ports in the order of their subcircuits.
    variable ports {
        inverter {A Y VDD VSS}
        nand2    {A B Y VDD VSS}
        latch    {INP INN OUTP OUTN CLKB VDD VSS}
    }
}

foreach name [dict keys $cells::ports] {
    source [file join $cells::home $name.tcl]
}

proc cells::names {} {
    variable ports
    return [dict keys $ports]
}

# Label port net of cell on metal at x y, numbered by its place in the
# subcircuit.
proc cells::port_label {cell net layer x y} {
    variable ports
    set index [lsearch -exact [dict get $ports $cell] $net]
    if {$index < 0} {
        error "cells: $cell has no port $net"
    }
    cabrel::port_label $net $layer $x $y [expr {$index + 1}]
}

# Draws one leaf cell into folder as NAME.mag, deleting any earlier layout of
# the name first so that a failed drawing leaves none behind.
proc cells::build {folder kit name} {
    cabrel::require_kit $kit
    if {$name ni [names]} {
        error "cells: no leaf cell named '$name'; the cells are [join [names] {, }]"
    }
    file mkdir $folder
    file delete -- [file join $folder $name.mag]
    set record [$name]
    cabrel::save_cell $folder $name
    return $record
}
