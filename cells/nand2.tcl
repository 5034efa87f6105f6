namespace eval cells {}

# NAND2
# Two gates on shared poly lines, A on the left and B on the right. The nmos
# row is the series stack Y, A, mid, B, VSS, its middle region contacted so
# that its gates line up with the pmos row VDD, A, Y, B, VDD. Y crosses over
# the A pad in met2.
proc cells::nand2 {} {
    set l [cabrel::length_nm nand2 l 0.8 500 20000]
    set wn [cabrel::finger_width nand2 2 1]
    set wp [cabrel::finger_width nand2 2 1]
    cabrel::new_cell nand2
    set t [cabrel::ring_width]

    # ROWS
    set ny1 [expr {$t + [cabrel::rule difftap.15b]}]
    set nrow [cabrel::finger_row nmos 0 $ny1 $wn $l 2]
    set ny2 [expr {$ny1 + $wn}]
    set py1 [cabrel::pmos_bottom $ny2]
    set prow [cabrel::finger_row pmos 0 $py1 $wp $l 2]
    set py2 [expr {$py1 + $wp}]
    set pads {}
    foreach span [dict get $nrow gates] {
        lassign $span gx1 gx2
        lappend pads [cabrel::pad_to_area [cabrel::gate_contact $gx1 $gx2 $ny2]]
        cabrel::rect poly $gx1 $ny2 $gx2 $py1
    }

    # SUPPLIES
    lassign [dict get $nrow bbox] x1 - x2
    set vdd_y [expr {$py2 + [cabrel::rule difftap.3]}]
    set well_y [expr {$ny2 + [cabrel::rule difftap.9]}]
    set strips [cabrel::supply_strips $x1 $x2 0 $vdd_y $well_y]

    # STRAPS
    lassign [dict get $nrow sd] left middle right
    lassign [dict get $nrow contact] ncy1 ncy2
    lassign [dict get $prow contact] pcy1 pcy2
    cabrel::sd_strap $right $ncy1 $ncy2 [expr {$t / 2}]
    foreach x [list $left $right] {
        cabrel::sd_strap $x $pcy1 $pcy2 [expr {$vdd_y + $t / 2}]
    }

    # OUTPUT
    # The jog sits at the height of the pads, a met1 spacing below the pmos
    # VDD strap that stands over the nmos Y region.
    set jog [expr {$pcy1 - [cabrel::rule m1.5] - [cabrel::rule m1.2] - [cabrel::via1_pad]}]
    set half [cabrel::via1_half]
    cabrel::sd_strap $left $ncy1 $ncy2 [expr {$jog + [cabrel::via1_pad]}]
    cabrel::sd_strap $middle $pcy1 $pcy2 [expr {$jog - [cabrel::via1_pad]}]
    cabrel::via1 $left $jog
    cabrel::via1 $middle $jog
    cabrel::rect metal2 $left [expr {$jog - $half}] $middle [expr {$jog + $half}]

    # PORTS
    cells::port_label nand2 A metal1 {*}[cabrel::pad_label_point [lindex $pads 0]]
    cells::port_label nand2 B metal1 {*}[cabrel::pad_label_point [lindex $pads 1]]
    cells::port_label nand2 Y metal2 [cabrel::mid $left $middle] $jog
    cells::port_label nand2 VDD metal1 {*}[dict get $strips vdd_label]
    cells::port_label nand2 VSS metal1 {*}[dict get $strips vss_label]
    return [dict create name nand2 ports [dict get $cells::ports nand2]]
}
