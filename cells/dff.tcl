namespace eval cells {}

# D FLIP-FLOP
# One row of blocks, each an nmos row under a pmos row on shared gates: the
# clock inverter, the master's transmission gates, the master's two NAND2,
# the slave's transmission gates, the slave's two NAND2 and the output
# inverter. A region strap rises from the nmos row or falls from the pmos
# row to a met2 track, and a gate strap runs from its pad up or down over
# its own gate. Tracks 1 to 4 lie in the gap between the rows. Track 0 lies
# just above the narrow nmos rows and below their gate pads, where only
# their regions and the gate straps reach it. CK, SN and RN reach only gates
# and run on tracks 5 to 7 over the pmos row.
#
# Each transmission-gate pair shares its gates between the rows, so its two
# outer regions carry different nets in the two rows: D and af in the master,
# b and cf in the slave. The net that the nmos row takes on the right (af,
# cf) stops on track 1 there and reaches the pmos row on the left on track 3,
# with the other net on track 2 between them. Both tracks meet at the NAND2
# that drives the net, where its nmos strap rises through both.

# Block rows: nmos width, gates as net and track, then regions as nmos and
# pmos side. A side is a supply, "-" for a node inside the block, or a net
# and the tracks its strap reaches.
proc cells::dff_blocks {} {
    return {
        {1000 {{CK 5}} {{VSS VDD} {{CKB 0} {CKB 0}}}}
        {1000 {{CK 5} {CKB 0}} {{{D 2} {af 3}} {{a 4} {a 4}} {{af 1} {D 2}}}}
        {2000 {{a 4} {RN 7} {SN 6} {b 2}}
            {{{b 2} VDD} {- {b 2}} {VSS VDD} {- {af 3}} {{af 1 3} VDD}}}
        {1000 {{CKB 0} {CK 5}} {{{b 2} {cf 3}} {{c 0} {c 0}} {{cf 1} {b 2}}}}
        {2000 {{c 0} {SN 6} {RN 7} {e 2}}
            {{{e 2} VDD} {- {e 2}} {VSS VDD} {- {cf 3}} {{cf 1 3} VDD}}}
        {1000 {{cf 1}} {{VSS VDD} {{Q 2} {Q 2}}}}
    }
}

proc cells::dff {} {
    set l 800
    set wp 2000
    set wn_narrow 1000
    set wn_wide 2000
    set space [cabrel::rule difftap.15a]
    set pitch [cabrel::track_pitch]
    set half [cabrel::track_half]
    set wide [cabrel::via1_half]

    # LEVELS
    # Tracks 0 and 1 sit just above the contacts of the narrow and the wide
    # nmos rows, and track 4 just below those of the pmos row.
    set track(0) [expr {$wn_narrow - [cabrel::rule licon.5a] + $wide}]
    set first [expr {$wn_wide - [cabrel::rule licon.5a] + $wide}]
    for {set k 1} {$k <= 7} {incr k} {
        set track($k) [expr {$first + ($k - 1) * $pitch}]
    }
    set p_bottom [expr {$track(4) + $wide - [cabrel::rule licon.5a]}]
    set p_top [expr {$p_bottom + $wp}]
    set vss_bottom [expr {-[cabrel::rule difftap.15b] - [cabrel::ring_width]}]
    set vdd_top [expr {$p_top + [cabrel::rule difftap.3] + [cabrel::ring_width]}]

    # BLOCKS
    set x 0
    set reach [dict create]
    foreach block [dff_blocks] {
        lassign $block wn gates regions
        set stack [cabrel::cmos_stack $x 0 $wn $wp $l [llength $gates] [expr {$p_bottom - $wn}]]
        lassign [dict get $stack nmos contact] ny1 ny2
        lassign [dict get $stack pmos contact] py1 py2

        foreach gate $gates pad [dict get $stack pads] {
            lassign $gate net k
            lassign $pad px1 py
            set gx [cabrel::mid $px1 [lindex $pad 2]]
            cabrel::rect metal1 [expr {$gx - $wide}] [expr {min($py, $track($k))}] \
                [expr {$gx + $wide}] [expr {max($py, $track($k))}]
            cabrel::via1 $gx $track($k)
            dict lappend reach "$net $k" $gx
        }

        foreach region $regions cx [dict get $stack nmos sd] {
            lassign $region low high
            set ks {}
            if {$low eq "VSS"} {
                cabrel::sd_strap $cx $ny1 $ny2 $vss_bottom
            } elseif {$low ne "-" && [lindex $low 0] eq [lindex $high 0]} {
                cabrel::sd_strap_up $cx $ny1 $ny2 $py1
                cabrel::sd_strap $cx $py1 $py2 $ny2
                set ks [lrange $low 1 end]
            } elseif {$low ne "-"} {
                set ks [lrange $low 1 end]
                cabrel::sd_strap_up $cx $ny1 $ny2 $track([tcl::mathfunc::max {*}$ks])
            }
            foreach k $ks {
                cabrel::via1 $cx $track($k)
                dict lappend reach "[lindex $low 0] $k" $cx
            }
            if {$high eq "VDD"} {
                cabrel::sd_strap_up $cx $py1 $py2 $vdd_top
            } elseif {$high ne "-" && [lindex $low 0] ne [lindex $high 0]} {
                lassign $high net k
                cabrel::sd_strap $cx $py1 $py2 $track($k)
                cabrel::via1 $cx $track($k)
                dict lappend reach "$net $k" $cx
            }
        }
        set x2 [lindex [dict get $stack nmos bbox] 2]
        set x [expr {$x2 + $space}]
    }

    # BODY TIES
    set ties [cabrel::stack_ties 0 $x2 $p_bottom $p_top]
    set xl [dict get $ties xl]
    set xr [dict get $ties xr]

    # TRACKS
    # The inputs run to the left edge and Q to the right edge.
    set pad [cabrel::via1_pad]
    dict for {key xs} $reach {
        lassign $key net k
        set left [expr {[tcl::mathfunc::min {*}$xs] - $pad}]
        set right [expr {[tcl::mathfunc::max {*}$xs] + $pad}]
        if {$net in {D CK SN RN}} { set left $xl }
        if {$net eq "Q"} { set right $xr }
        cabrel::rect metal2 $left [expr {$track($k) - $half}] $right [expr {$track($k) + $half}]
    }

    # PORTS
    set edge [expr {[cabrel::rule licon.5c] / 2}]
    set index 1
    foreach {name k} {D 2 CK 5 SN 6 RN 7} {
        cabrel::port_label $name metal2 [expr {$xl + $half}] $track($k) $index
        incr index
    }
    cabrel::port_label Q metal2 [expr {$xr - $half}] $track(2) 5
    set xm [cabrel::mid $xl $xr]
    cabrel::port_label VDD metal1 $xm [expr {$vdd_top - $edge}] 6
    cabrel::port_label VSS metal1 $xm [expr {$vss_bottom + $edge}] 7
    return [dict create name dff ports {D CK SN RN Q VDD VSS}]
}
