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
    set wide [cabrel::via1_half]
    lassign [cabrel::gate_bridge $pads] pad_top bridge bridge_top
    cabrel::sd_strap_up $output $ny1 $ny2 $bridge_top
    cabrel::sd_strap $middle $py1 $py2 $bridge
    cabrel::rect metal1 [expr {$output - $wide}] $bridge [expr {$middle + $wide}] $bridge_top

    # PORTS
    set pins [cabrel::gate_inputs $pads {A B} $pad_top]
    set middle_of_bridge [cabrel::mid $bridge $bridge_top]
    cabrel::port_label Y metal1 [cabrel::mid $output $middle] $middle_of_bridge 3
    dict set pins Y [list $output $middle_of_bridge]
    cabrel::rail_labels $ties 4
    return [dict create name nand2 ports {A B Y VDD VSS} pins $pins ties $ties]
}
