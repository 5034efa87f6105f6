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
    lassign [lindex [dict get $stack pads] 0] ax1 ay1 ax2 ay2
    set ay2 [expr {$ay1 + [cabrel::pad_length]}]
    cabrel::rect metal1 $ax1 $ay1 $ax2 $ay2
    set edge [expr {[cabrel::rule licon.5c] / 2}]
    cabrel::port_label A metal1 [cabrel::mid $ax1 $ax2] [expr {$ay2 - $edge}] 1
    cabrel::port_label Y metal1 $drain [cabrel::mid $ny2 $py1] 2
    set pins [dict create A [list [cabrel::mid $ax1 $ax2] [cabrel::mid $ay1 $ay2]] Y [list $drain [cabrel::mid $ny2 $py1]]]
    set xm [cabrel::mid $xl $xr]
    cabrel::port_label VDD metal1 $xm [expr {$vdd_top - $edge}] 3
    cabrel::port_label VSS metal1 $xm [expr {$vss_bottom + $edge}] 4
    return [dict create name inverter ports {A Y VDD VSS} pins $pins ties $ties]
}
