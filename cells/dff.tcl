namespace eval cells {}

# D FLIP-FLOP
# One row of blocks, each an nmos row under a pmos row on shared gates: the
# clock inverter, the master's transmission gates, the master's two NAND2,
# the slave's transmission gates, the slave's two NAND2 and the output
# inverter, drawn by cabrel::gate_blocks. Tracks 1 to 4 lie in the gap
# between the rows. Track 0 lies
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
    set half [cabrel::track_half]
    set wide [cabrel::via1_half]

    # LEVELS
    # Tracks 0 and 1 sit just above the contacts of the narrow and the wide
    # nmos rows, and track 4 just below those of the pmos row.
    set levels [cabrel::block_levels $wn_wide 4 3]
    array set track [dict get $levels track]
    set track(0) [expr {$wn_narrow - [cabrel::rule licon.5a] + $wide}]
    set p_bottom [dict get $levels p_bottom]

    # BLOCKS
    set drawn [cabrel::gate_blocks [dff_blocks] $l $wp [array get track] $p_bottom]
    set reach [dict get $drawn reach]

    # BODY TIES
    set ties [cabrel::stack_ties 0 [dict get $drawn right] $p_bottom [expr {$p_bottom + $wp}]]
    dict with ties {}

    # TRACKS
    # The inputs run to the left edge and Q to the right edge.
    cabrel::block_tracks $reach [array get track] $xl $xr {D CK SN RN} {Q}

    # PORTS
    set index 1
    foreach {name k} {D 2 CK 5 SN 6 RN 7} {
        cabrel::port_label $name metal2 [expr {$xl + $half}] $track($k) $index
        incr index
    }
    cabrel::port_label Q metal2 [expr {$xr - $half}] $track(2) 5
    cabrel::rail_labels $ties 6
    return [dict create name dff ports {D CK SN RN Q VDD VSS}]
}
