namespace eval cells {}

# NAND2
# Two nmos in series below and two pmos in parallel above on the same two
# gates. The output joins the nmos drain at the left end of the row to the
# pmos drain between the gates over a met1 bridge above the gate pads.
proc cells::nand2 {} {
    set l 800
    set w 2000
    set gap 1200
    set stack [cabrel::cmos_stack 0 0 $w $w $l 2 $gap]
    set nmos [dict get $stack nmos]
    set pmos [dict get $stack pmos]
    lassign [dict get $nmos sd] output series source
    lassign [dict get $pmos sd] left middle right
    lassign [dict get $nmos contact] ny1 ny2
    lassign [dict get $pmos contact] py1 py2
    set ptop [expr {$w + $gap + $w}]
    lassign [dict get $nmos bbox] x1 - x2

    # BODY TIES
    set ties [cabrel::stack_ties $x1 $x2 [expr {$w + $gap}] $ptop]
    dict with ties {}

    # SUPPLIES
    cabrel::sd_strap $source $ny1 $ny2 $vss_bottom
    cabrel::sd_strap_up $left $py1 $py2 $vdd_top
    cabrel::sd_strap_up $right $py1 $py2 $vdd_top

    # OUTPUT
    # The node between the two nmos keeps its contact and li, so that both
    # rows have the same gate positions.
    set pads [dict get $stack pads]
    set m1 [cabrel::rule m1.2]
    set wide [cabrel::via1_half]
    set pad_top [expr {[lindex $pads 0 1] + [cabrel::pad_length]}]
    set bridge [expr {$pad_top + $m1}]
    set bridge_top [expr {$bridge + 2 * $wide}]
    cabrel::sd_strap_up $output $ny1 $ny2 $bridge_top
    cabrel::sd_strap $middle $py1 $py2 $bridge
    cabrel::rect metal1 [expr {$output - $wide}] $bridge [expr {$middle + $wide}] $bridge_top

    # PORTS
    set edge [expr {[cabrel::rule licon.5c] / 2}]
    set pins [dict create]
    set index 1
    foreach pad $pads name {A B} {
        lassign $pad px1 py1 px2
        cabrel::rect metal1 $px1 $py1 $px2 $pad_top
        cabrel::port_label $name metal1 [cabrel::mid $px1 $px2] [expr {$pad_top - $edge}] $index
        dict set pins $name [list [cabrel::mid $px1 $px2] [cabrel::mid $py1 $pad_top]]
        incr index
    }
    cabrel::port_label Y metal1 [cabrel::mid $output $middle] [cabrel::mid $bridge $bridge_top] 3
    dict set pins Y [list $output [cabrel::mid $bridge $bridge_top]]
    set xm [cabrel::mid $xl $xr]
    cabrel::port_label VDD metal1 $xm [expr {$vdd_top - $edge}] 4
    cabrel::port_label VSS metal1 $xm [expr {$vss_bottom + $edge}] 5
    return [dict create name nand2 ports {A B Y VDD VSS} pins $pins ties $ties]
}
