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

# RESISTOR MISMATCH
test pelgrom-res-kit "the kit's res_xhigh_po constants are 4.64 % um for the body and 6.3 % for a head" -body {
    lmap value [cabrel::res_mismatch $kit_models] { format %.4f $value }
} -result {0.0464 0.0630}

test pelgrom-res-garbled "a garbled head constant fails" -body {
    cabrel::res_mismatch [file join $cases models_res_garbled.spice]
} -returnCodes error -match glob -result {cabrel: no value of sw_mm_sky130_fd_pr__res_generic_po_head*}

test pelgrom-res-absent "a model file without the resistor constants fails" -body {
    cabrel::res_mismatch [file join $cases models_short.spice]
} -returnCodes error -match glob -result {cabrel: no value of sw_mm_sky130_fd_pr__res_xhigh_po*}

test pelgrom-res-missing-file "a missing model file fails" -body {
    cabrel::res_mismatch [file join $cases no_such_file.spice]
} -returnCodes error -match glob -result {cabrel: cannot read*}

# A 2.85 x 5.7 um segment at 2000 ohm per square: body 4037.8 ohm at
# 4.64 / sqrt(16.245) = 1.1512 %, heads 44.77 ohm at 6.3 / sqrt(2.85) =
# 3.732 %, so sqrt(46.48^2 + 2 x 1.671^2) / 4127.3 = 1.1277 %.
test pelgrom-segment-hand "ladder segment against the hand figure" -body {
    format %.5f [cabrel::segment_sigma {0.0464 0.063} 2000 2.85 5.7]
} -result 0.01128

test pelgrom-segment-area "a segment of four times the area has about half the sigma" -body {
    set small [cabrel::segment_sigma {0.0464 0.063} 2000 2.85 5.7]
    set large [cabrel::segment_sigma {0.0464 0.063} 2000 5.73 11.4]
    expr {$large / $small > 0.48 && $large / $small < 0.52}
} -result 1

test pelgrom-segment-garbled "a segment with a length that is not a number fails" -body {
    cabrel::segment_sigma {0.0464 0.063} 2000 2.85 five
} -returnCodes error -match glob -result {cabrel: segment_sigma needs positive numbers*}

# Tap 12 of 32 across 800 mV: 800 x 0.011277 x sqrt(12 x 20 / 32) / 32 = 0.7721 mV.
test pelgrom-tap-hand "tap 12 of the converter's ladder against the hand figure" -body {
    format %.4f [cabrel::tap_sigma 0.011277 32 12 800.0]
} -result 0.7721

test pelgrom-tap-mirror "taps k and 32 - k have the same sigma, and the middle the largest" -body {
    set low [cabrel::tap_sigma 0.01 32 12 800.0]
    set high [cabrel::tap_sigma 0.01 32 20 800.0]
    set middle [cabrel::tap_sigma 0.01 32 16 800.0]
    list [expr {abs($low - $high) < 1e-12}] [expr {$middle > $low}]
} -result {1 1}

foreach {k accepted} {0 0 1 1 31 1 32 0} {
    test pelgrom-tap-range-$k "tap $k of 32 is [expr {$accepted ? "a tap" : "refused"}]" -body {
        expr {![catch {cabrel::tap_sigma 0.01 32 $k 800.0}]}
    } -result $accepted
}

# A 4:1 divider: (1 - 0.2) x sigma x sqrt(1/4 + 1) = 0.8944 sigma. Its
# mirror, 1:4, divides near the top and has (1 - 0.8) x sigma x sqrt(1 + 1/4).
test pelgrom-divider-orders "4:1 and 1:4 dividers against the hand figures" -body {
    list [format %.4f [cabrel::divider_sigma 1.0 4 1]] [format %.4f [cabrel::divider_sigma 1.0 1 4]]
} -result {0.8944 0.2236}

test pelgrom-divider-empty "a divider with no units below fails" -body {
    cabrel::divider_sigma 1.0 4 0
} -returnCodes error -match glob -result {cabrel: a divider needs units above and below*}
