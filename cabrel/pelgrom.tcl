namespace eval cabrel {
    # 99 % interval of s / sigma for a 40-sample estimate (chi-square, 39 degrees
    # of freedom), so that a pair drawn to the right size passes at 99 % odds and
    # one with half or twice the gate area does not.
    variable sigma_band {0.72 1.30}
}

# One parameter of the kit's model file, as a number.
proc cabrel::kit_param {file key} {
    if {![file readable $file]} {
        error "cabrel: cannot read the kit's model parameters from $file"
    }
    set in [open $file]
    set text [read $in]
    close $in
    if {![regexp -line "^\\+?\\s*$key\\s*=\\s*(\\S+)" $text -> value]
        || ![string is double -strict $value]} {
        error "cabrel: no value of $key in $file"
    }
    return $value
}

# Threshold mismatch constant of a g5v0d10v5 device in mV um, read from the
# kit's model parameters.
proc cabrel::avt {type file} {
    set key [dict get {nmos nfet pmos pfet} $type]
    return [expr {[kit_param $file "sw_mm_vth0_sky130_fd_pr__${key}_g5v0d10v5"] * 1000.0}]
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

# RESISTOR MISMATCH
# Relative mismatch constants of res_xhigh_po in the kit's model parameters:
# the body's per um (over the root of W x L) and each head's per root um of W.
proc cabrel::res_mismatch {file} {
    set constants {}
    foreach key {sw_mm_sky130_fd_pr__res_xhigh_po sw_mm_sky130_fd_pr__res_generic_po_head} {
        set value [kit_param $file $key]
        if {$value <= 0} {
            error "cabrel: no value of $key in $file"
        }
        lappend constants $value
    }
    return $constants
}

# Relative sigma of one segment of w x l um: body and both heads in quadrature,
# weighted by their share of its resistance at sheet resistance rs.
proc cabrel::segment_sigma {constants rs w l} {
    lassign $constants body head
    foreach value [list $body $head $rs $w $l] {
        if {![string is double -strict $value] || $value <= 0} {
            error "cabrel: segment_sigma needs positive numbers, got '$value'"
        }
    }
    set rhead [res_head [expr {$w * 1000}]]
    set rbody [res_body $rs [expr {$w * 1000}] [expr {$l * 1000}]]
    set variance [expr {pow($rbody * $body / sqrt($w * $l), 2) + 2 * pow($rhead * $head / sqrt($w), 2)}]
    return [expr {sqrt($variance) / ($rbody + 2 * $rhead)}]
}

# Sigma in mV of tap k of a ladder of equal segments across span mV, its
# ends held: the taps below k against the rest.
proc cabrel::tap_sigma {sigma segments k span} {
    if {$k < 1 || $k >= $segments} {
        error "cabrel: tap $k is not a tap of a $segments-segment ladder"
    }
    return [expr {$span * $sigma * sqrt($k * ($segments - $k) / double($segments)) / $segments}]
}

# Relative sigma of the ratio of a divider of equal units, above units over
# OUT and below under it.
proc cabrel::divider_sigma {sigma above below} {
    if {$above < 1 || $below < 1} {
        error "cabrel: a divider needs units above and below, got $above and $below"
    }
    set ratio [expr {double($below) / ($above + $below)}]
    return [expr {(1 - $ratio) * $sigma * sqrt(1.0 / $above + 1.0 / $below)}]
}
