lappend auto_path [file dirname [file normalize [info script]]]
package require cabrel

# list and folders from the environment
foreach name {RING_LIST RING_LAYOUTS RING_SCRATCH} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts "cabrel: check_rings.tcl needs RING_LIST, RING_LAYOUTS and RING_SCRATCH set"
        exit 1
    }
}
set swept [expr {[info exists env(RING_SWEEP)] && $env(RING_SWEEP) eq "1"}]

set took [time {
    set failed [catch {cabrel::check_rings $env(RING_LIST) $env(RING_LAYOUTS) $env(RING_SCRATCH) $swept} result]
}]
if {$failed} {
    puts $result
    exit 1
}

lassign $result lines failures
foreach line $lines {
    puts $line
}
puts "rings: [expr {[llength $lines] - $failures}] ok, $failures failed, [format %.1f [expr {[lindex $took 0] / 1e6}]] s"
exit [expr {$failures > 0}]
