namespace eval cabrel {
    # 99 % interval of s / sigma for a 40-sample estimate (chi-square, 39 degrees
    # of freedom), so that a pair drawn to the right size passes at 99 % odds and
    # one with half or twice the gate area does not.
    variable sigma_band {0.72 1.30}
}

# Threshold mismatch constant of a g5v0d10v5 device in mV um, read from the
# kit's model parameters.
proc cabrel::avt {type file} {
    set key [dict get {nmos nfet pmos pfet} $type]
    set pattern "sw_mm_vth0_sky130_fd_pr__${key}_g5v0d10v5"
    if {![file readable $file]} {
        error "cabrel: cannot read the kit's model parameters from $file"
    }
    set in [open $file]
    set text [read $in]
    close $in
    if {![regexp -line "^\\+?\\s*$pattern\\s*=\\s*(\\S+)" $text -> value]
        || ![string is double -strict $value]} {
        error "cabrel: no value of $pattern in $file"
    }
    return [expr {$value * 1000.0}]
}

# Offset sigma of a pair in mV by Pelgrom's law: each side is units x W x L of
# gate, and the two sides add in quadrature.
proc cabrel::pair_sigma {avt w l units} {
    foreach value [list $avt $w $l $units] {
        if {![string is double -strict $value] || $value <= 0} {
            error "cabrel: pair_sigma needs positive numbers, got '$value'"
        }
    }
    return [expr {sqrt(2.0) * $avt / sqrt($units * $w * $l)}]
}
