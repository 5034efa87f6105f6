namespace eval cells {
    foreach leaf {inverter nand2 nand3 nor2} {
        source [file join [file dirname [info script]] $leaf.tcl]
    }
}

# A via1 whose met1 pad runs along x and whose met2 pad runs along y, where a
# met2 column meets a met1 track or a leaf cell's pin.
proc cells::track_via {x y} {
    set half [cabrel::via1_half]
    set pad [cabrel::via1_pad]
    cabrel::rect metal1 [expr {$x - $pad}] [expr {$y - $half}] [expr {$x + $pad}] [expr {$y + $half}]
    cabrel::rect metal2 [expr {$x - $half}] [expr {$y - $pad}] [expr {$x + $half}] [expr {$y + $pad}]
    cabrel::rect via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# ENCODER SLICE
# One row of leaf cells between two routing channels, met1 tracks along the
# row and met2 columns across it. VSS and VDD run as met2 rails up the left
# side, and the ports that the rows above and below meet sit on the top and
# bottom edges. The proc draws the leaf cells afresh to learn their pins,
# and make_cells has saved the same cells before it.
proc cells::encoder_slice {} {
    set tile [cellname list self]
    set half [cabrel::via1_half]
    set pad [cabrel::via1_pad]
    set pitch [expr {2 * $half + [cabrel::rule m1.2]}]
    set margin [expr {[cabrel::rule m2.2] / 2}]
    set strip [cabrel::ring_width]
    set ports {TL T TH CBH I0 I1 I2 I3 I4 S0 S1 S2 S3 S4 C CB H HB O0 O1 O2 O3 O4 VDD VSS}

    # LEAF CELLS
    set records [dict create]
    foreach leaf {inverter nand2 nand3 nor2} {
        cabrel::new_cell $leaf
        dict set records $leaf [cells::$leaf]
    }
    load $tile

    # NETS
    # Each net runs on one met1 track of the channel below the row or above
    # it, and met2 columns join its pins and edge ports to the track. No
    # column carries two nets, so columns never meet in a channel. A net
    # without a track is one column from its pin to the edge.
    set nets {
        T       lower 0 {low.B high.A}                  {left}
        outer   lower 0 {outer.Y majority.C}            {}
        HB      lower 0 {hot.Y line.A}                  {right}
        TL      lower 1 {low.A outer.A}                 {{bottom low.A}}
        C       lower 1 {majority.Y complement.A hot.A} {right}
        low     lower 2 {low.Y majority.A}              {}
        H       lower 2 {line.Y}                        {right}
        high    lower 3 {high.Y majority.B}             {}
        CB      lower - {complement.Y}                  {{bottom complement.Y}}
        TH      upper 0 {high.B outer.B}                {{top high.B}}
        CBH     upper 0 {hot.B}                         {{top complement.Y}}
    }
    foreach k {0 1 2 3 4} {
        lappend nets n$k lower 3 [list nor$k.Y or$k.A] {}
        lappend nets I$k lower - [list nor$k.A] [list [list bottom nor$k.A]]
        lappend nets O$k upper 0 [list or$k.Y] [list [list top nor$k.A]]
        lappend nets S$k upper [expr {$k + 1}] [list nor$k.B] {right}
    }
    set tracks {lower 4 upper 6}

    # LEVELS
    # The lower channel from the bottom edge, the row on its p-tap strip,
    # the VDD rail at the highest n-tap strip, then the upper channel. Every
    # track keeps half a spacing from the edge, so that abutted tiles keep
    # theirs.
    set vss_bottom [dict get $records nand2 ties vss_bottom]
    set vdd_top 0
    set well_bottom 0
    set well_top 0
    dict for {leaf record} $records {
        lassign [dict get $record ties well_box] - y1 - y2
        set vdd_top [expr {max($vdd_top, [dict get $record ties vdd_top])}]
        set well_bottom [expr {max($well_bottom, $y1)}]
        set well_top [expr {max($well_top, $y2)}]
    }
    set lower_first [expr {$margin + $pad}]
    set lower_last [expr {$lower_first + ([dict get $tracks lower] - 1) * $pitch}]
    set row [expr {$lower_last + $half + [cabrel::rule m1.2] - $vss_bottom}]
    set rail_top [expr {$row + $vdd_top}]
    set rail_bottom [expr {$rail_top - $strip}]
    set upper_first [expr {$rail_top + [cabrel::rule m1.2] + $half}]
    set upper_last [expr {$upper_first + ([dict get $tracks upper] - 1) * $pitch}]
    set height [expr {$upper_last + $pad + $margin}]

    # SUPPLY RAILS
    set rail_width 1000
    set vss_left 300
    set vss_right [expr {$vss_left + $rail_width}]
    set vdd_left [expr {$vss_right + 2 * [cabrel::rule m2.2]}]
    set vdd_right [expr {$vdd_left + $rail_width}]
    cabrel::rect metal2 $vss_left 0 $vss_right $height
    cabrel::rect metal2 $vdd_left 0 $vdd_right $height

    # ROW
    # Majority and hot line at the left, the OR chain at the right. A
    # thick-oxide n-well keeps 0.43 um from n diffusion (hvdifftap.18), 0.1 um
    # more than a cell keeps inside its own edge, so neighbours whose wells
    # start at different heights stand that far apart.
    set order {low nand2 high nand2 outer nand2 majority nand3 complement inverter hot nand2 line inverter}
    foreach k {0 1 2 3 4} {
        lappend order nor$k nor2 or$k inverter
    }
    set spacer [expr {430 - [cabrel::rule difftap.17]}]
    set first [expr {$vdd_right + 300}]
    set x $first
    set previous ""
    set gaps {}
    set placed [dict create]
    foreach {name leaf} $order {
        set ties [dict get $records $leaf ties]
        set bottom [lindex [dict get $ties well_box] 1]
        set strip_bottom [expr {$row + [dict get $ties vdd_top] - $strip}]
        if {$previous ne "" && $bottom != [lindex $previous 0]} {
            lappend gaps [list $x [expr {$x + $spacer}] [expr {max($strip_bottom, [lindex $previous 1])}]]
            incr x $spacer
        }
        set origin [expr {$x - [dict get $ties xl]}]
        box values 0 0 0 0
        getcell $leaf child 0 0 parent [cabrel::um $origin] [cabrel::um $row]
        identify $name
        dict set placed $name [dict create leaf $leaf origin $origin]
        set x [expr {$origin + [dict get $ties xr]}]

        # VDD from a lower n-tap strip up to the rail
        if {$strip_bottom < $rail_bottom} {
            cabrel::rect metal1 [expr {$origin + [dict get $ties xl]}] $strip_bottom $x $rail_top
        }
        set previous [list $bottom $strip_bottom]
    }
    set last $x
    set width [expr {$last + 300}]

    # WELL AND STRIPS
    # One n-well over all the pmos rows, the p-tap strip, its li and the
    # VDD fill carried across each gap.
    cabrel::rect nwell $first [expr {$row + $well_bottom}] $last [expr {$row + $well_top}]
    set vss_top [expr {$row + $vss_bottom + $strip}]
    foreach gap $gaps {
        lassign $gap x1 x2 fill
        cabrel::rect mvpsubdiff $x1 [expr {$row + $vss_bottom}] $x2 $vss_top
        cabrel::rect locali $x1 [expr {$row + $vss_bottom}] $x2 $vss_top
        if {$fill < $rail_bottom} {
            cabrel::rect metal1 $x1 $fill $x2 $rail_top
        }
    }
    cabrel::rect metal1 $vss_left [expr {$row + $vss_bottom}] $last $vss_top
    cabrel::rect metal1 $vdd_left $rail_bottom $last $rail_top
    foreach {left right y} [list $vss_left $vss_right [cabrel::mid [expr {$row + $vss_bottom}] $vss_top] \
                                $vdd_left $vdd_right [cabrel::mid $rail_bottom $rail_top]] {
        track_via [expr {$left + 2 * $half}] $y
        track_via [expr {$right - 2 * $half}] $y
    }

    # ROUTES
    set labels [dict create]
    foreach {net channel track pins edges} $nets {
        set columns {}
        foreach pin $pins {
            lassign [split $pin .] name port
            set origin [dict get $placed $name origin]
            lassign [dict get $records [dict get $placed $name leaf] pins $port] dx dy
            set px [expr {$origin + $dx}]
            set py [expr {$row + $dy}]
            track_via $px $py
            lappend columns [list $px $py]
        }
        if {$track eq "-"} {
            set y ""
        } elseif {$channel eq "lower"} {
            set y [expr {$lower_first + $track * $pitch}]
        } else {
            set y [expr {$upper_first + $track * $pitch}]
        }
        set xs {}
        foreach column $columns {
            lassign $column px py
            if {$y ne ""} {
                track_via $px $y
                cabrel::rect metal2 [expr {$px - $half}] [expr {min($py, $y)}] [expr {$px + $half}] [expr {max($py, $y)}]
            }
            lappend xs $px
        }
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - $pad}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + $pad}]
        foreach edge $edges {
            lassign $edge side pin
            switch -- $side {
                left { set x1 0; dict set labels $net [list metal1 $margin $y] }
                right { set x2 $width; dict set labels $net [list metal1 [expr {$width - $margin}] $y] }
                bottom - top {
                    lassign [split $pin .] name port
                    set ex [expr {[dict get $placed $name origin] + [lindex [dict get $records [dict get $placed $name leaf] pins $port] 0]}]
                    set ey [expr {$side eq "bottom" ? 0 : $height}]
                    set reach [expr {$y ne "" ? $y : [lindex $columns 0 1]}]
                    if {$y ne "" && $ex ni $xs} {
                        track_via $ex $y
                        set x1 [expr {min($x1, $ex - $pad)}]
                        set x2 [expr {max($x2, $ex + $pad)}]
                    }
                    cabrel::rect metal2 [expr {$ex - $half}] [expr {min($ey, $reach)}] [expr {$ex + $half}] [expr {max($ey, $reach)}]
                    dict set labels $net [list metal2 $ex [expr {$side eq "bottom" ? $margin : $height - $margin}]]
                }
            }
        }
        if {$y ne ""} {
            cabrel::rect metal1 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
        }
        if {$net ni $ports} {
            # inner nets carry their schematic names for probing
            lassign [lrange [lsort -integer $xs] 0 1] a b
            box values [cabrel::um [cabrel::mid $a $b]] [cabrel::um $y] [cabrel::um [cabrel::mid $a $b]] [cabrel::um $y]
            label $net c metal1
        }
    }

    # PORTS
    dict set labels VSS [list metal2 [cabrel::mid $vss_left $vss_right] [expr {$height - $margin}]]
    dict set labels VDD [list metal2 [cabrel::mid $vdd_left $vdd_right] [expr {$height - $margin}]]
    set index 1
    foreach port $ports {
        cabrel::port_label $port {*}[dict get $labels $port] $index
        incr index
    }
    return [dict create name encoder_slice ports $ports labels $labels width $width height $height]
}
