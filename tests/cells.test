source [file join $root cells cells.tcl]

# FINGERS
foreach {case w fingers result} {
    latch-input     48      8   6000
    smallest        0.84    2   420
    most            26.88   64  420
    single          1       1   1000
} {
    test fingers-$case "$w um in $fingers fingers" -body {
        cabrel::finger_width leaf $w $fingers
    } -result $result
}

foreach {case w fingers pattern} {
    below-minimum   0.83    2       {*0.415 um a finger, below the minimum of 0.42 um}
    off-grid        0.845   2       {*does not split into 2 fingers on the 0.005 um grid}
    none            1       0       {*-fingers 0 is outside 1 to 64}
    too-many        26.88   65      {*-fingers 65 is outside 1 to 64}
    fraction        1       2.5     {*-fingers must be a whole number, got '2.5'}
    garbled-width   8u      2       {*-w must be a length in um, got '8u'}
    width-below     0.415   1       {*-w 0.415 um is below the minimum of 0.42 um}
} {
    test fingers-refuse-$case "$w um in $fingers fingers is refused" -body {
        list [catch {cabrel::finger_width leaf $w $fingers} message] [string match $pattern $message]
    } -result {1 1}
}

# MIRROR IMAGES
test mirror-image-swapped "a half reversed with its nets exchanged" -body {
    cabrel::mirror_image {left VSS OUTN} {INP INN OUTP OUTN left right}
} -result {OUTP VSS right}

test mirrored-input-row "the latch's input gates, each half a common centroid" -body {
    cabrel::mirrored {A A B B B B A A} {A B}
} -result {A A B B B B A A B B A A A A B B}

test mirrored-centre "a net on the centre line is not repeated" -body {
    cabrel::mirrored {S DA S DB S} {DA DB} 1
} -result {S DA S DB S DA S DB S}

foreach {case arguments pattern} {
    centre-swapped  {{S DA} {DA DB} 1}  {*net 'DA' on the centre line must be its own image}
    odd-pairs       {{A B} {A B C}}     {*takes net pairs, got 'A B C'}
    named-twice     {{A B} {A B A C}}   {*names net 'A' or 'C' twice}
    self-pair       {{A B} {A A}}       {*names net 'A' or 'A' twice}
} {
    test mirrored-refuse-$case "mirrored refuses $arguments" -body {
        list [catch {cabrel::mirrored {*}$arguments} message] [string match $pattern $message]
    } -result {1 1}
}

# PLACES ALONG X
foreach {case centres limit result} {
    at-limit        {-3840 -2560 -1280}     -2560   -2560
    just-past       {-3840 -2560 -1280}     -2565   -3840
    either-order    {-1280 -3840 -2560}     -1300   -2560
    other-order     {-2560 -1280 -3840}     -1300   -2560
} {
    test nearest-left-$case "nearest region at or left of $limit" -body {
        cells::nearest_left $centres $limit
    } -result $result
}

test nearest-left-none "no region left of the limit is refused" -body {
    list [catch {cells::nearest_left {-1280 -640} -1285} message] $message
} -result {1 {cells: no gate of the input row lies left of -1285 nm}}

# PAD AREA
# A 230 nm pad must reach 83000 nm2: 360 nm tall is 82800 nm2, one grid step
# short.
test pad-area-grown "a lone pad grows to the least height on the grid" -body {
    scratch_cell pad_area
    cabrel::pad_to_area {0 0 230 290}
} -result {0 0 230 365}

test pad-area-kept "a pad already large enough is kept" -body {
    scratch_cell pad_area
    cabrel::pad_to_area {0 0 300 300}
} -result {0 0 300 300}

# BUILD
test cells-build-unknown "a leaf cell that does not exist is refused" -body {
    list [catch {cells::build . sky130A nor2} message] $message
} -result {1 {cells: no leaf cell named 'nor2'; the cells are inverter, nand2, latch}}

test cells-build-nokit "a leaf cell for the kit nokit is refused" -body {
    file delete inverter.mag
    list [catch {cells::build . nokit inverter} message] [file exists inverter.mag] $message
} -result {1 0 {cabrel: kit 'nokit' is not supported; cabrel draws for sky130A only}}

test cells-port-unknown "a label for a port the cell does not have is refused" -body {
    scratch_cell port_unknown
    list [catch {cells::port_label latch CLK metal2 0 0} message] $message
} -result {1 {cells: latch has no port CLK}}

# LATCH SYMMETRY
# Read back from extraction. Each device is keyed by the lower left corner of
# its gate, in Magic's 5 nm units, its model, gate, terminals and size. The
# mirror of a device about x = 0 has its corner at -x - l.
proc device_keys {devices} {
    lsort [lmap device $devices {
        list [dict get $device x] [dict get $device y] [dict get $device model] \
            [dict get $device gate] [dict get $device terms] [dict get $device w] [dict get $device l]
    }]
}

proc mirrored_keys {devices swap} {
    lsort [lmap device $devices {
        list [expr {-[dict get $device x] - [dict get $device l] / 5}] [dict get $device y] \
            [dict get $device model] [cabrel::mirror_image [dict get $device gate] $swap] \
            [lsort [cabrel::mirror_image [dict get $device terms] $swap]] \
            [dict get $device w] [dict get $device l]
    }]
}

# The extracted names of tail, left and right, from the input devices.
proc latch_inner_nets {devices} {
    set drains {}
    foreach gate {INP INN} {
        set terms {}
        foreach device $devices {
            if {[dict get $device gate] eq $gate} { lappend terms {*}[dict get $device terms] }
        }
        lappend drains [lsort -unique $terms]
    }
    lassign $drains inp inn
    set tail [lmap net $inp { expr {$net in $inn ? $net : [continue]} }]
    if {[llength $tail] != 1} { error "no single tail net in $inp and $inn" }
    set left [lsearch -inline -not -exact $inp $tail]
    set right [lsearch -inline -not -exact $inn $tail]
    return [list $tail $left $right]
}

test latch-mirror "the latch is its own mirror image with its nets exchanged" -body {
    cells::build . sky130A latch
    set devices [ext_devices [extract_cell latch]]
    lassign [latch_inner_nets $devices] tail left right
    set swap [list INP INN OUTP OUTN $left $right]
    list [llength $devices] [expr {[device_keys $devices] eq [mirrored_keys $devices $swap]}]
} -result {32 1}

test latch-input-centroid "INP and INN fingers share their centroid on the centre line" -body {
    set devices [ext_devices [extract_cell latch]]
    set sums {}
    foreach gate {INP INN} {
        set sum 0
        set count 0
        foreach device $devices {
            if {[dict get $device gate] eq $gate} {
                incr sum [expr {2 * [dict get $device x] + [dict get $device l] / 5}]
                incr count
            }
        }
        lappend sums $count $sum
    }
    return $sums
} -result {8 0 8 0}

# The mirror test must tell an asymmetric latch from a symmetric one.
foreach {case shift} {moved-left -1 moved-right 1} {
    test latch-mirror-$case "one device 5 nm off its place breaks the mirror" -body {
        set devices [ext_devices [extract_cell latch]]
        set moved [lindex $devices 0]
        dict incr moved x $shift
        set devices [lreplace $devices 0 0 $moved]
        lassign [latch_inner_nets $devices] tail left right
        expr {[device_keys $devices] eq [mirrored_keys $devices [list INP INN OUTP OUTN $left $right]]}
    } -result 0
}

test latch-inner-nets-garbled "input devices without a shared tail are refused" -body {
    set devices [list \
        [dict create gate INP terms {a b}] \
        [dict create gate INN terms {c d}]]
    list [catch {latch_inner_nets $devices} message] $message
} -result {1 {no single tail net in a b and c d}}
