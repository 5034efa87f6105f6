lappend auto_path [file dirname [file normalize [info script]]]
package require cabrel

if {[catch {cabrel::build_sweep build/cabrel sky130A} message]} {
    puts stderr $message
    exit 1
}
quit -noprompt
