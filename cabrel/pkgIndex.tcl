package ifneeded cabrel 0.1 [list source [file join $dir cabrel.tcl]]
