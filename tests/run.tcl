package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root cabrel]
package require cabrel

set scratch [file join $root build tests]
file delete -force $scratch
file mkdir $scratch
cd $scratch

configure -verbose {error} -testdir [file join $root tests]
source [file join $root tests helpers.tcl]
foreach file [lsort [glob -directory [file join $root tests] *.test]] {
    source $file
}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
