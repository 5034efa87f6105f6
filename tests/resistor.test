set res_params [file join $env(PDK_ROOT) sky130A libs.tech combined continuous parameters_res_nom.spice]
set cases [file join $root tests cases]

# SHEET RESISTANCE
test res-sheet-kit "the kit's nominal res_xhigh_po sheet is 2000 ohms" -body {
    cabrel::res_sheet $res_params
} -result 2000.0

test res-sheet-missing-file "a missing parameter file fails" -body {
    cabrel::res_sheet [file join $cases no_such_file.spice]
} -returnCodes error -match glob -result {cabrel: cannot read*}

test res-sheet-garbled "a garbled sheet resistance fails" -body {
    cabrel::res_sheet [file join $cases res_params_garbled.spice]
} -returnCodes error -match glob -result {cabrel: no value of sw_sky130_fd_pr__res_xhigh_po_rs*}

test res-sheet-absent "a sheet resistance that is not there fails" -body {
    cabrel::res_sheet [file join $cases res_params_short.spice]
} -returnCodes error -match glob -result {cabrel: no value*}

# HAND CALCULATION
# 2.85 x 5.7 um: weff 2.794 um, heads 2 x 188.2 / 4.204 = 89.53, body
# 2000 x 5.6408 / 2.794 = 4037.80, 4127.33 ohms in all.
test res-hand-segment "ladder segment against the hand figure" -body {
    expr {abs([cabrel::res_ohms 2000 2850 5700] - 4127.33) < 0.01}
} -result 1

# At 0.69 um the crowding term is still zero, at 0.35 um it takes 0.0228 um
# off weff: heads 2 x 188.2 / 1.68115 = 223.89, body 2000 x 0.4508 /
# 0.271152 = 3325.07, 3548.97 ohms in all.
test res-hand-widest-crowded "0.69 um has no crowding, 0.35 um has" -body {
    list [expr {abs([cabrel::res_ohms 2000 690 1000] - (2 * 188.2 / 2.044 + 2000 * 0.9408 / 0.634)) < 0.01}] \
         [expr {abs([cabrel::res_ohms 2000 350 510] - 3548.97) < 0.01}]
} -result {1 1}

# 100 kohm at 2.85 um: body 100000 - 89.53 = 99910.47 ohms, leff
# 99910.47 x 2.794 / 2000 = 139.5749 um, l = 139.6341, on the grid 139.635 um.
test res-length-unit "length of a 100 kohm unit 2.85 um wide" -body {
    cabrel::res_length_for 2000 2850 100000
} -result 139635

test res-length-nearest "the unit length is the grid point nearest 100 kohm" -body {
    set l [cabrel::res_length_for 2000 2850 100000]
    set here [expr {abs([cabrel::res_ohms 2000 2850 $l] - 100000)}]
    list [expr {$here < abs([cabrel::res_ohms 2000 2850 [expr {$l - 5}]] - 100000)}] \
         [expr {$here < abs([cabrel::res_ohms 2000 2850 [expr {$l + 5}]] - 100000)}]
} -result {1 1}

test res-length-heads-only "no length gives less than the two heads" -body {
    cabrel::res_length_for 2000 2850 89
} -returnCodes error -match glob -result {cabrel: no body length gives 89 ohms*}

test res-length-no-sheet "no length at a sheet resistance of zero" -body {
    cabrel::res_length_for 0 2850 100000
} -returnCodes error -match glob -result {cabrel: no body length*}

# MODELS AND EXTRACTION
# One segment of each kit width, extracted on its own: the width-named
# subcircuit, and in Magic's netlist the length asked for.
test res-models "model names of the kit widths" -body {
    lmap w $cabrel::res_widths { cabrel::res_model $w }
} -result {sky130_fd_pr__res_xhigh_po_0p35 sky130_fd_pr__res_xhigh_po_0p69 sky130_fd_pr__res_xhigh_po_1p41 sky130_fd_pr__res_xhigh_po_2p85 sky130_fd_pr__res_xhigh_po_5p73}

foreach w $cabrel::res_widths {
    test res-segment-$w "a segment $w nm wide and 2 um long extracts at that size" -body {
        scratch_cell segment_$w
        cabrel::res_segment 0 0 $w 2000
        save segment_$w
        set devices [ext_devices [extract_cell segment_$w]]
        lmap device $devices { list [dict get $device model] [dict get $device l] }
    } -result [list [list [cabrel::res_model $w] 2000]]
}
