set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root cabrel]
package require cabrel
source [file join $root cells cells.tcl]

foreach name [cells::names] {
    if {[catch {cells::build [file join $root build cells] sky130A $name} message]} {
        puts stderr $message
        exit 1
    }
}
quit -noprompt
