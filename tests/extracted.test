# DC HAND CALCULATION AGAINST EXTRACTION
# The converter's ladder and divider are drawn into build/cabrel, extracted
# by signoff, and solved at DC by ngspice at 27 C with the kit's typical
# models.
set ladder [cabrel::ladder_name 32 2.85 5.7]
set divider [cabrel::divider_name 4 1 2.85 139.635]
set sheet_file [file join $env(PDK_ROOT) sky130A libs.tech combined continuous parameters_res_nom.spice]

# One segment in ohms at 27 C as ngspice evaluates the kit's model. The
# body's value depends on node voltages, and ngspice applies no temperature
# coefficient to it (the same deck at 125 C draws 0.4 % more current), so
# only the heads move from their 25 C value.
proc segment_at_27 {rs w l} {
    set head [expr {[cabrel::res_head $w] * (1 - 2 * 4.3e-4 - 4 * 1.3e-5)}]
    return [expr {[cabrel::res_body $rs $w $l] + 2 * $head}]
}

proc solve_extracted {} {
    global root ladder divider env solved
    if {[info exists solved]} { return $solved }
    foreach {cell part options} [list \
            $ladder ladder {-segments 32 -w 2.85 -l 5.7} \
            $divider divider {-above 4 -below 1 -w 2.85 -l 139.635}] {
        cabrel::build [file join $root build cabrel] sky130A $part -name $cell {*}$options
    }
    set here [pwd]
    cd $root
    set failed [catch {exec signoff extract signoff/cabrel.toml $ladder $divider 2>@1} message]
    cd $here
    if {$failed} { error "signoff extract failed: $message" }

    set taps [lmap k [lsearch -all -inline -regexp [cabrel::ladder_ports 32] {^T[0-9]+$}] { string tolower $k }]
    set deck [open hand.sp w]
    puts $deck "* ladder and divider at DC"
    puts $deck ".lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt"
    foreach cell [list $ladder $divider] {
        puts $deck ".include [file join $root build extracted $cell.spice]"
    }
    puts $deck "Vrefp top 0 1.1"
    puts $deck "Vrefn bot 0 0.3"
    puts $deck "Xladder top bot [join $taps] 0 0 $ladder"
    puts $deck "Vin vin 0 3.0"
    puts $deck "Xdivider vin vdiv 0 0 $divider"
    puts $deck ".control"
    puts $deck "op"
    puts $deck "print v(t12) i(vrefp) v(vdiv) i(vin)"
    puts $deck ".endc"
    puts $deck ".end"
    close $deck
    if {[catch {exec ngspice -b hand.sp 2>@1} output]} {
        error "ngspice failed: $output"
    }
    set figures {}
    foreach name {v(t12) i(vrefp) v(vdiv) i(vin)} {
        set pattern "\\m[string map {( \\( ) \\)} $name] = (\\S+)"
        if {![regexp $pattern $output -> value] || ![string is double -strict $value]} {
            error "no $name in the ngspice output"
        }
        dict set figures $name $value
    }
    set solved $figures
    return $figures
}

# Tap 12 lies 12/32 of the way from 0.3 V to 1.1 V, 0.6 V, and the ladder
# draws 0.8 V over 32 segments of 4127 ohm, 6.057 uA. The model's substrate
# term moves the current by under 0.1 %.
test extracted-ladder-tap "tap 12 and the ladder current against the hand figures" -body {
    set figures [solve_extracted]
    set rs [cabrel::res_sheet $sheet_file]
    set current [expr {0.8 / (32 * [segment_at_27 $rs 2850 5700])}]
    list [expr {abs([dict get $figures v(t12)] - 0.6) < 0.0005}] \
        [expr {abs(-[dict get $figures i(vrefp)] / $current - 1) < 0.002}]
} -result {1 1}

# VDIV is a fifth of VIN, 0.6 V at 3.0 V, and the divider draws 3.0 V over
# five units of 100 kohm, 6.000 uA. The substrate term raises VDIV by about
# 0.06 % and the current by under 0.1 %.
test extracted-divider-ratio "divider ratio and current against the hand figures" -body {
    set figures [solve_extracted]
    set rs [cabrel::res_sheet $sheet_file]
    set current [expr {3.0 / (5 * [segment_at_27 $rs 2850 139635])}]
    list [expr {abs([dict get $figures v(vdiv)] / 3.0 / 0.2 - 1) < 0.002}] \
        [expr {abs(-[dict get $figures i(vin)] / $current - 1) < 0.002}]
} -result {1 1}

# The comparison must fail for a divider of the wrong sense or ratio.
test extracted-divider-sense "a divider read upside down or at 3:1, or half the current, misses the hand figures" -body {
    concat [lmap vdiv {2.4 0.75} { expr {abs($vdiv / 3.0 / 0.2 - 1) < 0.002} }] \
        [expr {abs(3.0e-6 / 6.0e-6 - 1) < 0.002}]
} -result {0 0 0}
