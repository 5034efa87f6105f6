set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root cabrel]
package require cabrel

set folder [file join $root build cells]

if {[catch {
    cabrel::require_kit sky130A
    foreach cell [concat [cabrel::leaf_cells] [cabrel::leaf_tiles]] {
        source [file join $root cells $cell.tcl]
        cabrel::new_cell $cell
        cells::$cell
        cabrel::save_cell $folder $cell
        puts "cells: wrote [file join $folder $cell.mag]"
    }
} message]} {
    puts stderr $message
    exit 1
}
quit -noprompt
