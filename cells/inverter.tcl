namespace eval cells {}

# INVERTER
# nmos below and pmos above on one gate, the output strapped between their
# drains, a p-tap strip on VSS below and an n-tap strip on VDD above.
proc cells::inverter {} {
    set l 800
    set wn 1000
    set wp 2000
    set gap 1200
    set stack [cabrel::cmos_stack 0 0 $wn $wp $l 1 $gap]
    set nmos [dict get $stack nmos]
    set pmos [dict get $stack pmos]
    lassign [dict get $nmos sd] source drain
    lassign [dict get $nmos contact] ny1 ny2
    lassign [dict get $pmos contact] py1 py2
    set ptop [expr {$wn + $gap + $wp}]
    lassign [dict get $nmos bbox] x1 - x2

    # BODY TIES
    set ties [cabrel::stack_ties $x1 $x2 [expr {$wn + $gap}] $ptop]
    dict with ties {}

    # SOURCES AND OUTPUT
    cabrel::sd_strap $source $ny1 $ny2 $vss_bottom
    cabrel::sd_strap_up $source $py1 $py2 $vdd_top
    cabrel::sd_strap $drain $ny1 $ny2 [expr {$ny1 - [cabrel::rule m1.5]}]
    cabrel::sd_strap_up $drain $py1 $py2 [expr {$py2 + [cabrel::rule m1.5]}]
    set wide [cabrel::via1_half]
    cabrel::rect metal1 [expr {$drain - $wide}] $ny2 [expr {$drain + $wide}] $py1

    # PORTS
    # The gate pad alone is under met1's smallest area, so it runs on up the gap.
    set pads [dict get $stack pads]
    set pins [cabrel::gate_inputs $pads {A} [lindex [cabrel::gate_bridge $pads] 0]]
    cabrel::port_label Y metal1 $drain [cabrel::mid $ny2 $py1] 2
    dict set pins Y [list $drain [cabrel::mid $ny2 $py1]]
    cabrel::rail_labels $ties 3
    return [dict create name inverter ports {A Y VDD VSS} pins $pins ties $ties]
}
