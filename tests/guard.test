# RING SPACING
# The inner edge must sit at the rule's spacing from the box on all four
# sides: diff/tap.15b (370 nm) for a p-tap ring, diff/tap.3 (270 nm) for an
# n-tap ring.
foreach {type space} {ptap 370 nwell 270} {
    foreach {width height} {290 290 4000 2000 30000 12000} {
        test guard-space-$type-${width}x$height "$type ring at $space nm from a $width x $height box" -body {
            scratch_cell space_$type
            cabrel::guard_ring $type 0 0 $width $height
            set mx [expr {$width / 2}]
            set my [expr {$height / 2}]
            set edges {}
            foreach {x y dx dy} [list \
                    [expr {-$space}] $my -5 0 \
                    [expr {$width + $space}] $my 5 0 \
                    $mx [expr {-$space}] 0 -5 \
                    $mx [expr {$height + $space}] 0 5] {
                # the 5 nm square just outside the inner edge is tap, the one just inside is not
                set ox [expr {$dx < 0 ? $x - 5 : $x}]
                set oy [expr {$dy < 0 ? $y - 5 : $y}]
                set ix [expr {$dx < 0 ? $x : $x - 5}]
                set iy [expr {$dy < 0 ? $y : $y - 5}]
                if {$dx == 0} { set ox $x; set ix $x }
                if {$dy == 0} { set oy $y; set iy $y }
                lappend edges [has_tap $type $ox $oy][has_tap $type $ix $iy]
            }
            return $edges
        } -result {10 10 10 10}
    }
}

# RING CLOSURE
foreach {type width height} {ptap 290 290 ptap 4000 2000 nwell 290 290 nwell 4000 2000} {
    test guard-closed-$type-${width}x$height "$type ring around $width x $height is closed" -body {
        scratch_cell closed_$type
        set ring [cabrel::guard_ring $type 0 0 $width $height]
        ring_gaps $type [dict get $ring outer]
    } -result {}
}

# The walk must see a cut of one grid step, or it proves nothing.
test guard-closed-cut "a ring cut by 5 nm is found open" -body {
    scratch_cell closed_cut
    set ring [cabrel::guard_ring ptap 0 0 4000 2000]
    lassign [dict get $ring outer] ox1 oy1 ox2 oy2
    box values [cabrel::um 2000] [cabrel::um $oy1] [cabrel::um 2005] [cabrel::um [expr {$oy1 + [cabrel::ring_width]}]]
    erase mvpsubdiff
    erase mvpsubdiffcont
    llength [ring_gaps ptap [dict get $ring outer]]
} -result 1

test guard-nwell-covers "an n-well ring's well covers the ring and the box" -body {
    scratch_cell nwell_cover
    set ring [cabrel::guard_ring nwell 0 0 4000 2000]
    lassign [dict get $ring outer] ox1 oy1 ox2 oy2
    set seen {}
    foreach {x y} [list 2000 1000 [expr {$ox1 - 330}] 1000 [expr {$ox2 + 325}] 1000 [expr {$ox1 - 335}] 1000] {
        lappend seen [expr {"nwell" in [paint_at $x $y]}]
    }
    return $seen
} -result {1 1 1 0}

# ODD SIZES
foreach type {ptap nwell} {
    test guard-odd-grid-$type "$type ring around 0.295 by 0.305 um is clean in Magic's rules" -body {
        cabrel::build . sky130A guard -name odd_$type -type $type -width 0.295 -height 0.305
        drc_count odd_$type
    } -result 0
}

# LVS STAND-IN FOR RINGS
# A ring on its own holds no device, which signoff's lvs refuses. The
# extracted ring must be a single net, the port B, and agree with the
# netlist cabrel wrote for it.
foreach cell [cabrel::sweep] {
    lassign $cell name part options
    if {$part ne "guard"} { continue }
    test guard-net-$name "$name extracts as the one net B" -body {
        cabrel::build . sky130A guard -name $name {*}$options
        set lines [extract_cell $name]
        lassign [read_netlist $name.spice] ports devices
        set nets [lsearch -all -inline -not -exact [ext_nets $lines] VSUBS]
        list [ext_ports $lines] $nets [llength [ext_devices $lines]] $ports [llength $devices]
    } -result {B B 0 B 0}
}

# The stand-in must see a net that the ring's netlist does not have. A cut
# ring cannot serve here: its pieces still meet through the substrate or the
# well, which is why the walk above checks closure.
test guard-net-extra "a ring with a stray labelled wire shows a second net" -body {
    scratch_cell stray_ring
    set ring [cabrel::guard_ring ptap 0 0 4000 2000]
    cabrel::port_label B metal1 {*}[dict get $ring label] 1
    cabrel::rect metal2 500 500 3500 800
    cabrel::port_label X metal2 1000 650 2
    save stray_ring
    set lines [extract_cell stray_ring]
    list [ext_ports $lines] [ext_nets $lines]
} -result {{B X} {B X}}
