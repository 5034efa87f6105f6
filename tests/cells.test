# FINGERS
test cells-fingers-input "48 um in 8 fingers is 6 um a finger" -body {
    cabrel::finger_width latch 48 8
} -result 6000

test cells-fingers-smallest "0.84 um in 2 fingers is the smallest finger" -body {
    cabrel::finger_width latch 0.84 2
} -result 420

foreach {case w fingers pattern} {
    below       0.83    2       {*0.415 um a finger, below the minimum of 0.42 um}
    off-grid    0.835   2       {*does not split into 2 equal fingers*}
    unequal     1       3       {*does not split into 3 equal fingers*}
    none        8       0       {*-fingers 0 is outside 1 to 64}
    too-many    64      65      {*-fingers 65 is outside 1 to 64}
    garbled-w   64u     8       {*-w must be a length in um, got '64u'}
    garbled-n   64      two     {*-fingers must be a whole number, got 'two'}
} {
    test cells-fingers-$case "$w um in $fingers fingers is refused" -body {
        list [catch {cabrel::finger_width latch $w $fingers} message] [string match $pattern $message]
    } -result {1 1}
}

# MIRRORED ORDER
# The order must map onto itself with A and B exchanged when reversed, and
# both sides must share one centroid.
proc order_mirrored {order} {
    expr {[lreverse [string map {A B B A} $order]] eq $order}
}

proc order_centroids {order} {
    set sums {A 0 B 0}
    set k 0
    foreach unit $order {
        dict incr sums $unit $k
        incr k
    }
    dict values $sums
}

test cells-order-four "four units a side" -body {
    cabrel::mirrored_order 4
} -result {A B B A B A A B}

foreach units {4 8 64} {
    test cells-order-$units "$units units a side mirror onto each other with one centroid" -body {
        set order [cabrel::mirrored_order $units]
        lassign [order_centroids $order] a b
        list [llength $order] [order_mirrored $order] [expr {$a == $b}]
    } -result [list [expr {2 * $units}] 1 1]
}

test cells-order-checks-see-abba "the ABBA order of the pair is no mirrored order" -body {
    order_mirrored [cabrel::abba_order 4]
} -result 0

test cells-order-checks-see-centroid "A B A B ... is mirrored but has two centroids" -body {
    lassign [order_centroids {A B A B A B A B}] a b
    list [order_mirrored {A B A B A B A B}] [expr {$a == $b}]
} -result {1 0}

foreach {units pattern} {
    2       {*-units 2 is outside 4 to 64}
    6       {*needs a multiple of four units a side, got 6}
    68      {*-units 68 is outside 4 to 64}
    4x      {*-units must be a whole number, got '4x'}
} {
    test cells-order-refuse-$units "$units units a side is refused" -body {
        list [catch {cabrel::mirrored_order $units} message] [string match $pattern $message]
    } -result {1 1}
}

# PORTS FROM THE NETLISTS
foreach {cell ports} {
    latch       {INP INN OUTP OUTN CLKB VDD VSS}
    inverter    {A Y VDD VSS}
    nand2       {A B Y VDD VSS}
    nand3       {A B C Y VDD VSS}
    nor2        {A B Y VDD VSS}
    majority    {A B C Y VDD VSS}
    xor2        {A B Y VDD VSS}
    gray_slice  {TL T TH C XA XB X VDD VSS}
    dff         {D CK SN RN Q VDD VSS}
} {
    test cells-ports-$cell "the ports of $cell in its netlist's order" -body {
        cabrel::subckt_ports [file join $root cells $cell.spice] $cell
    } -result $ports
}

test cells-ports-parameters "parameters after the ports are no ports" -body {
    cabrel::subckt_ports [file join $root tests cases leaf_netlists.spice] sized
} -result {A B}

foreach {name pattern} {
    bare        {*gives bare no ports}
    odd         {*has a port 'B\{' of odd that is not a net name}
    continued   {*continues the .subckt line of continued, which is not read}
    absent      {*has no subcircuit absent}
} {
    test cells-ports-$name "subcircuit $name fails" -body {
        list [catch {cabrel::subckt_ports [file join $root tests cases leaf_netlists.spice] $name} message] \
            [string match $pattern $message]
    } -result {1 1}
}

test cells-ports-missing "a missing netlist fails" -body {
    list [catch {cabrel::subckt_ports [file join $root tests cases no_such.spice] latch} message] $message
} -result [list 1 "cabrel: cannot read [file join $root tests cases no_such.spice]"]

# CROSSED BUSES
proc crossed_ends {} {
    set ends {}
    foreach {x y} {-2900 0 2900 600 -2900 600 2900 0} {
        lappend ends [net_at metal2 $x $y]
    }
    return $ends
}

test cells-crossed "each bus reaches the other track across the centre, and the two stay apart" -body {
    scratch_cell crossed
    cabrel::crossed_buses -3000 3000 0 0 600
    lassign [crossed_ends] first_left first_right second_left second_right
    list [expr {$first_left eq $first_right}] [expr {$second_left eq $second_right}] \
        [expr {$first_left ne $second_left}] [drc_count crossed]
} -result {1 1 1 0}

test cells-crossed-short "a via where the buses cross joins them" -body {
    scratch_cell crossed_short
    cabrel::crossed_buses -3000 3000 0 0 600
    cabrel::via1 0 600
    lassign [crossed_ends] first_left - second_left
    expr {$first_left eq $second_left}
} -result 1

# LATCH SYMMETRY
# Read back from the extracted latch: every device has a mirror image about
# x = 0, on the same row, with INP, OUTP and left exchanged for INN, OUTN and
# right on its gate and its terminals, and each net has as much diffusion as
# its image. Magic books a region shared by two devices on one of them, so
# the diffusion is summed over each net.
set latch_swap {INP INN OUTP OUTN left right}

proc swap_net {swap net} {
    foreach {a b} $swap {
        if {$net eq $a} { return $b }
        if {$net eq $b} { return $a }
    }
    return $net
}

proc mirror_image_of {device swap} {
    dict set device x [expr {-([dict get $device x] + [dict get $device l] / 5)}]
    dict set device gate [swap_net $swap [dict get $device gate]]
    dict set device terms [lsort [lmap net [dict get $device terms] { swap_net $swap $net }]]
    return $device
}

proc device_key {device} {
    lmap key {model x y gate terms w l} { dict get $device $key }
}

proc mirror_misfits {devices swap} {
    set keys [lmap device $devices { device_key $device }]
    set misfits {}
    foreach device $devices {
        if {[device_key [mirror_image_of $device $swap]] ni $keys} {
            lappend misfits [device_key $device]
        }
    }
    return $misfits
}

# Area and perimeter of diffusion on each net, over all device terminals.
proc net_diffusion {devices} {
    set sums [dict create]
    foreach device $devices {
        foreach term [dict get $device diffusion] {
            lassign $term net attr
            if {![regexp {^([0-9]+),([0-9]+)$} $attr -> area perimeter]} {
                if {$attr ne "0"} { error "unread diffusion '$attr' on $net" }
                lassign {0 0} area perimeter
            }
            lassign [expr {[dict exists $sums $net] ? [dict get $sums $net] : {0 0}}] a p
            dict set sums $net [list [expr {$a + $area}] [expr {$p + $perimeter}]]
        }
    }
    return $sums
}

# Pairs of nets whose diffusion differs from their image's.
proc diffusion_misfits {devices swap} {
    set sums [net_diffusion $devices]
    set misfits {}
    foreach {a b} $swap {
        set left [expr {[dict exists $sums $a] ? [dict get $sums $a] : {0 0}}]
        set right [expr {[dict exists $sums $b] ? [dict get $sums $b] : {0 0}}]
        if {$left ne $right} { lappend misfits [list $a $left $b $right] }
    }
    return $misfits
}

proc gate_centroid {devices gate} {
    set sum 0
    foreach device $devices {
        if {[dict get $device gate] eq $gate} {
            incr sum [expr {2 * [dict get $device x] + [dict get $device l] / 5}]
        }
    }
    return $sum
}

source [file join $root cells latch.tcl]
cabrel::new_cell latch
cells::latch
cabrel::save_cell . latch
set latch_devices [ext_devices [extract_cell latch]]

test cells-latch-mirrored "every device of the latch has its mirror image" -body {
    list [llength $latch_devices] [mirror_misfits $latch_devices $latch_swap]
} -result {30 {}}

test cells-latch-diffusion "left and right, OUTP and OUTN carry equal diffusion" -body {
    set sums [net_diffusion $latch_devices]
    list [diffusion_misfits $latch_devices $latch_swap] [expr {[lindex [dict get $sums left] 0] > 0}] \
        [expr {[lindex [dict get $sums OUTP] 0] > 0}]
} -result {{} 1 1}

test cells-latch-centroid "INP and INN share one centroid on the centre line" -body {
    list [gate_centroid $latch_devices INP] [gate_centroid $latch_devices INN]
} -result {0 0}

test cells-latch-nets "the extracted latch holds the schematic's nets and no other" -body {
    ext_nets [extract_cell latch]
} -result [lsort {INP INN OUTP OUTN CLKB VDD VSS left right tail}]

# The symmetry checks must see one device moved by a grid step, whichever of
# the pair moves, a net left unexchanged, unequal diffusion on either side
# and a garbled diffusion figure.
set pair_devices [list \
    [dict create model m x -300 y 0 gate INP terms {VDD left} w 1000 l 1000 diffusion {{VDD 1,2} {left 3,4}}] \
    [dict create model m x 100 y 0 gate INN terms {VDD right} w 1000 l 1000 diffusion {{VDD 1,2} {right 3,4}}]]

test cells-mirror-check-good "two mirrored devices fit" -body {
    list [mirror_misfits $pair_devices $latch_swap] [diffusion_misfits $pair_devices $latch_swap]
} -result {{} {}}

foreach moved {0 1} {
    test cells-mirror-check-moved-$moved "device $moved moved by 5 nm misfits" -body {
        set devices $pair_devices
        lset devices $moved [dict replace [lindex $devices $moved] x [expr {[dict get [lindex $devices $moved] x] + 1}]]
        llength [mirror_misfits $devices $latch_swap]
    } -result 2

    test cells-mirror-check-diffusion-$moved "more diffusion on device $moved misfits" -body {
        set devices $pair_devices
        set net [lindex {left right} $moved]
        lset devices $moved [dict replace [lindex $devices $moved] diffusion [list {VDD 1,2} [list $net 3,5]]]
        diffusion_misfits $devices $latch_swap
    } -result [list [expr {$moved ? {left {3 4} right {3 5}} : {left {3 5} right {3 4}}}]]
}

test cells-mirror-check-net "a drain left unexchanged misfits" -body {
    set devices $pair_devices
    lset devices 1 [dict replace [lindex $devices 1] terms {VDD left}]
    llength [mirror_misfits $devices $latch_swap]
} -result 2

test cells-mirror-check-garbled "a garbled diffusion figure fails" -body {
    set devices $pair_devices
    lset devices 1 [dict replace [lindex $devices 1] diffusion {{VDD 1,2} {right 3;4}}]
    diffusion_misfits $devices $latch_swap
} -returnCodes error -result {unread diffusion '3;4' on right}

# DRAWN GATE LENGTH
# Every device of the digital cells is off in power-down at some input, so
# each is drawn at 0.8 um or longer, for leakage at 125 C.
proc short_devices {devices least} {
    if {![llength $devices]} { error "no devices to check" }
    set short {}
    foreach device $devices {
        set l [dict get $device l]
        if {![string is integer -strict $l]} { error "unread length '$l' of [dict get $device gate]" }
        if {$l < $least} { lappend short [list [dict get $device gate] $l] }
    }
    return $short
}

foreach leaf {inverter nand2 nand3 nor2} {
    source [file join $root cells $leaf.tcl]
    cabrel::new_cell $leaf
    cells::$leaf
    cabrel::save_cell . $leaf
}
source [file join $root cells gray_slice.tcl]
cabrel::new_cell gray_slice
set slice [cells::gray_slice]
foreach cell {majority xor2 gray_slice} {
    load $cell
    cabrel::save_cell . $cell
}
load gray_slice
flatten gray_slice_flat
load gray_slice_flat
cabrel::save_cell . gray_slice_flat

foreach {cell count} {inverter 2 nand2 4 nand3 6 nor2 4 latch 30 majority 12 xor2 12 gray_slice_flat 24} {
    test cells-length-$cell "every device of $cell is 0.8 um long or more" -body {
        set devices [ext_devices [extract_cell $cell]]
        list [llength $devices] [short_devices $devices 800]
    } -result [list $count {}]
}

foreach cell {inverter nand2 nand3 nor2 majority xor2 gray_slice} {
    test cells-drawn-ports-$cell "the drawn $cell has its netlist's ports" -body {
        expr {[ext_ports [extract_cell $cell]] eq [lsort [cabrel::subckt_ports [file join $root cells $cell.spice] $cell]]}
    } -result 1
}

set long [dict create gate A l 800]
set short [dict create gate B l 795]

test cells-length-check-limit "0.8 um passes and 0.795 um fails" -body {
    list [short_devices [list $long] 800] [short_devices [list $short] 800]
} -result {{} {{B 795}}}

test cells-length-check-order "the short device is found first or last" -body {
    list [short_devices [list $short $long] 800] [short_devices [list $long $short] 800]
} -result {{{B 795}} {{B 795}}}

test cells-length-check-none "no devices fail" -body {
    short_devices {} 800
} -returnCodes error -result {no devices to check}

test cells-length-check-garbled "a garbled length fails" -body {
    short_devices [list [dict create gate C l 0.8u]] 800
} -returnCodes error -result {unread length '0.8u' of C}

# GRAY SLICE RAILS
# The majority's and the XOR2's rails must join across the tile, and reach
# both sides so that tiles placed side by side join them too.
load gray_slice
foreach {rail y} [list VSS [expr {[dict get $slice vss_bottom] + 5}] VDD [expr {[dict get $slice vdd_top] - 10}]] {
    foreach {side x} [list left 5 middle [expr {[dict get $slice width] / 2}] right [expr {[dict get $slice width] - 5}]] {
        test cells-slice-rail-$rail-$side "$rail is one net at the $side of the tile" -body {
            net_at metal1 $x $y
        } -result $rail
    }
}

test cells-slice-height "the tile is at most 40 um tall" -body {
    expr {[dict get $slice height] <= 40000}
} -result 1
