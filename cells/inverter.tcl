namespace eval cells {}

# INVERTER
# One nmos and one pmos gate on a shared poly line, the gate contact in the
# gap between the rows, the drains joined straight across it.
proc cells::inverter {} {
    set l [cabrel::length_nm inverter l 0.8 500 20000]
    set wn [cabrel::finger_width inverter 1 1]
    set wp [cabrel::finger_width inverter 2 1]
    cabrel::new_cell inverter
    set t [cabrel::ring_width]

    # ROWS
    set ny1 [expr {$t + [cabrel::rule difftap.15b]}]
    set nrow [cabrel::finger_row nmos 0 $ny1 $wn $l 1]
    set ny2 [expr {$ny1 + $wn}]
    lassign [lindex [dict get $nrow gates] 0] gx1 gx2
    set pad [cabrel::pad_to_area [cabrel::gate_contact $gx1 $gx2 $ny2]]
    set py1 [cabrel::pmos_bottom $ny2]
    set prow [cabrel::finger_row pmos 0 $py1 $wp $l 1]
    set py2 [expr {$py1 + $wp}]
    cabrel::rect poly $gx1 $ny2 $gx2 $py1

    # SUPPLIES
    lassign [dict get $nrow bbox] x1 - x2
    set vdd_y [expr {$py2 + [cabrel::rule difftap.3]}]
    set well_y [expr {$ny2 + [cabrel::rule difftap.9]}]
    set strips [cabrel::supply_strips $x1 $x2 0 $vdd_y $well_y]

    # STRAPS
    lassign [dict get $nrow sd] vss y
    lassign [dict get $nrow contact] ncy1 ncy2
    lassign [dict get $prow contact] pcy1 pcy2
    cabrel::sd_strap $vss $ncy1 $ncy2 [expr {$t / 2}]
    cabrel::sd_strap $y $ncy1 $ncy2 $pcy1
    cabrel::sd_strap $y $pcy1 $pcy2 $ncy2
    cabrel::sd_strap [lindex [dict get $prow sd] 0] $pcy1 $pcy2 [expr {$vdd_y + $t / 2}]

    # PORTS
    cells::port_label inverter A metal1 {*}[cabrel::pad_label_point $pad]
    cells::port_label inverter Y metal1 $y [cabrel::mid $ny2 $py1]
    cells::port_label inverter VDD metal1 {*}[dict get $strips vdd_label]
    cells::port_label inverter VSS metal1 {*}[dict get $strips vss_label]
    return [dict create name inverter ports [dict get $cells::ports inverter]]
}
