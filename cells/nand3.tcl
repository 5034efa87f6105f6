namespace eval cells {}

# NAND3
# Three nmos in series below and three pmos in parallel above on the same
# three gates. The output joins the nmos drain at the left end of the row to
# both pmos drains over a met1 bridge above the gate pads.
proc cells::nand3 {} {
    set l 800
    set w 2000
    set gap 1200
    set stack [cabrel::cmos_stack 0 0 $w $w $l 3 $gap]
    set nmos [dict get $stack nmos]
    set pmos [dict get $stack pmos]
    lassign [dict get $nmos sd] output upper lower source
    lassign [dict get $pmos sd] left first middle second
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
    cabrel::sd_strap_up $middle $py1 $py2 $vdd_top

    # OUTPUT
    # The two nodes between the nmos keep their contacts and li, so that both
    # rows have the same gate positions.
    set pads [dict get $stack pads]
    set wide [cabrel::via1_half]
    lassign [cabrel::gate_bridge $pads] pad_top bridge bridge_top
    cabrel::sd_strap_up $output $ny1 $ny2 $bridge_top
    cabrel::sd_strap $first $py1 $py2 $bridge
    cabrel::sd_strap $second $py1 $py2 $bridge
    cabrel::rect metal1 [expr {$output - $wide}] $bridge [expr {$second + $wide}] $bridge_top

    # PORTS
    set pins [cabrel::gate_inputs $pads {A B C} $pad_top]
    set middle_of_bridge [cabrel::mid $bridge $bridge_top]
    cabrel::port_label Y metal1 [cabrel::mid $output $first] $middle_of_bridge 4
    dict set pins Y [list $output $middle_of_bridge]
    cabrel::rail_labels $ties 5
    return [dict create name nand3 ports {A B C Y VDD VSS} pins $pins ties $ties]
}
