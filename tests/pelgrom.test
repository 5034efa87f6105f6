set kit_models [file join $env(PDK_ROOT) sky130A libs.tech combined continuous models_global.spice]
set cases [file join $root tests cases]

# KIT CONSTANTS
test pelgrom-avt-kit "the kit's constants are 8.2 mV um for nmos and 12 mV um for pmos" -body {
    list [format %.3f [cabrel::avt nmos $kit_models]] [format %.3f [cabrel::avt pmos $kit_models]]
} -result {8.200 12.000}

test pelgrom-avt-missing-file "a missing model file fails" -body {
    cabrel::avt nmos [file join $cases no_such_file.spice]
} -returnCodes error -match glob -result {cabrel: cannot read*}

test pelgrom-avt-garbled "a garbled constant fails" -body {
    cabrel::avt pmos [file join $cases models_garbled.spice]
} -returnCodes error -match glob -result {cabrel: no value of sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5*}

test pelgrom-avt-absent "a constant that is not there fails" -body {
    cabrel::avt pmos [file join $cases models_short.spice]
} -returnCodes error -match glob -result {cabrel: no value*}

# HAND CALCULATION
# Smallest nmos pair: 1.414 x 8.2 / sqrt(2 x 0.42 x 0.5) = 17.89 mV.
# Comparator-size pmos pair: 1.414 x 12 / sqrt(4 x 7.5 x 2.5) = 1.960 mV.
test pelgrom-hand-nmos "smallest nmos pair against the hand figure" -body {
    expr {abs([cabrel::pair_sigma 8.2 0.42 0.5 2] - 17.89) < 0.01}
} -result 1

test pelgrom-hand-pmos "comparator pmos pair against the hand figure" -body {
    expr {abs([cabrel::pair_sigma 12 7.5 2.5 4] - 1.960) < 0.001}
} -result 1

test pelgrom-refuses-zero "no sigma for a zero area" -body {
    cabrel::pair_sigma 8.2 0 0.5 2
} -returnCodes error -match glob -result {cabrel: pair_sigma needs positive numbers*}

test pelgrom-refuses-garbled "no sigma for a garbled width" -body {
    cabrel::pair_sigma 8.2 w 0.5 2
} -returnCodes error -match glob -result {cabrel: pair_sigma needs positive numbers*}

# ROW BOUNDS
# The rows must hold the Pelgrom figure between 0.72 and 1.30 of itself:
# twice the gate area lands below the band and half of it above.
test pelgrom-band "half and twice the gate area fall outside the band" -body {
    lassign $cabrel::sigma_band low high
    set sigma [cabrel::pair_sigma 12 7.5 2.5 4]
    list [expr {[cabrel::pair_sigma 12 7.5 2.5 8] < $low * $sigma}] \
         [expr {[cabrel::pair_sigma 12 7.5 2.5 2] > $high * $sigma}]
} -result {1 1}

# CONFIGURATION
test config-current "signoff/cabrel.toml is what write_config.tcl writes now" -body {
    set fresh [exec tclsh [file join $root cabrel write_config.tcl]]
    set in [open [file join $root signoff cabrel.toml]]
    set committed [read -nonewline $in]
    close $in
    expr {$fresh eq $committed}
} -result 1
