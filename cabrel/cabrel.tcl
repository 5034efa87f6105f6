package provide cabrel 0.1

namespace eval cabrel {
    variable home [file dirname [file normalize [info script]]]
}

foreach part {rules paint params device leaf resistor guard pair mirror ladder divider netlist sweep pelgrom build rings} {
    source [file join $cabrel::home $part.tcl]
}
