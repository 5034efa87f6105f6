proc cabrel::um_value {nm} {
    return [string trimright [string trimright [format %.3f [expr {$nm / 1000.0}]] 0] .]
}

# SPICE subcircuit of a part, from its record, beside its .mag.
proc cabrel::write_netlist {record path} {
    set out [open $path w]
    puts $out "* cabrel [dict get $record part] [dict get $record name], written by cabrel::write_netlist"
    puts $out ".subckt [dict get $record name] [join [dict get $record ports]]"
    foreach dev [dict get $record devices] {
        if {[dict exists $dev r0]} {
            puts $out [format "X%s %s %s %s %s l=%s" [dict get $dev name] \
                [dict get $dev r0] [dict get $dev r1] [dict get $dev sub] \
                [dict get $dev model] [um_value [dict get $dev l]]]
            continue
        }
        puts $out [format "X%s %s %s %s %s %s w=%s l=%s" [dict get $dev name] \
            [dict get $dev d] [dict get $dev g] [dict get $dev s] [dict get $dev b] \
            [dict get $dev model] [um_value [dict get $dev w]] [um_value [dict get $dev l]]]
    }
    puts $out ".ends"
    close $out
}
