# PARAMETER CHECKS
# Every part checks all of its parameters before it paints anything, so that
# a refused part leaves no layout behind.

proc cabrel::options {part spec arguments} {
    if {[llength $arguments] % 2} {
        error "cabrel: $part takes -option value pairs, got '$arguments'"
    }
    set known [dict keys $spec]
    set values {}
    foreach {key value} $arguments {
        set name [string trimleft $key -]
        if {$name ni $known} {
            error "cabrel: $part has no option '$key'; it takes [join [lmap k $known {string cat - $k}] {, }]"
        }
        dict set values $name $value
    }
    dict for {name default} $spec {
        if {![dict exists $values $name]} {
            if {$default eq "required"} {
                error "cabrel: $part needs -$name"
            }
            dict set values $name $default
        }
    }
    return $values
}

# A length in um, returned in nm on the kit's 5 nm grid.
proc cabrel::length_nm {part name value min max} {
    if {![string is double -strict $value]} {
        error "cabrel: $part -$name must be a length in um, got '$value'"
    }
    set nm [expr {round($value * 1000.0)}]
    if {abs($value * 1000.0 - $nm) > 1e-6 || $nm % 5} {
        error "cabrel: $part -$name $value um is off the 0.005 um grid"
    }
    if {$nm < $min} {
        error "cabrel: $part -$name $value um is below the minimum of [expr {$min / 1000.0}] um"
    }
    if {$nm > $max} {
        error "cabrel: $part -$name $value um is above the maximum of [expr {$max / 1000.0}] um"
    }
    return $nm
}

# Type, W and L of a part drawn in g5v0d10v5 devices, W and L in nm.
proc cabrel::mos_size {part values} {
    variable device
    set type [dict get $values type]
    if {$type ni {nmos pmos}} {
        error "cabrel: $part -type must be nmos or pmos, got '$type'"
    }
    set w [length_nm $part w [dict get $values w] $device(w.min) $device(w.max)]
    set l [length_nm $part l [dict get $values l] $device(l.min) $device(l.max)]
    return [list $type $w $l]
}

proc cabrel::count {part name value min max} {
    if {![regexp {^[0-9]+$} $value]} {
        error "cabrel: $part -$name must be a whole number, got '$value'"
    }
    set n [scan $value %d]
    if {$n < $min || $n > $max} {
        error "cabrel: $part -$name $value is outside $min to $max"
    }
    return $n
}

proc cabrel::cell_name {part value} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $value]} {
        error "cabrel: $part -name '$value' is not a cell name"
    }
    return $value
}

# KIT
proc cabrel::require_kit {kit} {
    if {$kit ne "sky130A"} {
        error "cabrel: kit '$kit' is not supported; cabrel draws for sky130A only"
    }
    if {[info commands ::tech] eq ""} {
        error "cabrel: needs Magic with the sky130A technology loaded"
    }
    set loaded [tech name]
    if {$loaded ne $kit} {
        error "cabrel: Magic has technology '$loaded' loaded, not '$kit'"
    }
}
