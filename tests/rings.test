set cases [file join $root tests cases]
set flat [file join [pwd] flat]

proc rings {name {folder .} {swept 0}} {
    cabrel::check_rings [file join $::cases $name.rings] $folder $::flat $swept
}

# A small block of mvndiff crossed by one poly gate, its device box {x1 y1 x2 y2}.
proc ring_block {x1 y1 x2 y2} {
    cabrel::rect mvndiff $x1 [expr {$y1 + 130}] $x2 [expr {$y2 - 130}]
    cabrel::rect poly [expr {$x1 + 200}] $y1 [expr {$x1 + 700}] $y2
}

# Tap and contacts erased across one side of a ring, width wide at x.
proc ring_cut {type ring x width} {
    lassign [dict get $ring outer] ox1 oy1 ox2 oy2
    box values [cabrel::um $x] [cabrel::um $oy1] [cabrel::um [expr {$x + $width}]] \
        [cabrel::um [expr {$oy1 + [cabrel::ring_width]}]]
    erase $cabrel::ring_layers($type,tap)
    erase $cabrel::ring_layers($type,cont)
}

# One use of cell at x y with the given id.
proc place_use {cell id x y} {
    box values [cabrel::um $x] [cabrel::um $y] [cabrel::um $x] [cabrel::um $y]
    getcell $cell
    identify $id
    select clear
}

# RING PRESENT, DELETED, OPEN
test rings-present "a ptap ring around the block passes" -body {
    scratch_cell rings_present
    ring_block 0 0 2000 1000
    cabrel::guard_ring ptap 0 0 2000 1000
    save rings_present
    rings rings_present
} -result {{{ok rings_present devices ptap}} 0}

test rings-deleted "a block without its ring fails as missing" -body {
    scratch_cell rings_deleted
    ring_block 0 0 2000 1000
    save rings_deleted
    rings rings_deleted
} -result {{{fail rings_deleted devices ptap: guard ring missing}} 1}

# One contact's width, licon.1, cut from the bottom side, and one grid step.
foreach {case width} {gap 170 step 5} {
    test rings-$case "a ring with a $width nm cut across its tap and contacts fails as open" -body {
        scratch_cell rings_$case
        ring_block 0 0 2000 1000
        set ring [cabrel::guard_ring ptap 0 0 2000 1000]
        ring_cut ptap $ring 1000 $width
        save rings_$case
        rings rings_$case
    } -result [list [list "fail rings_$case devices ptap: guard ring open"] 1]
}

# WRONG TYPE
test rings-wrong-ptap "an nwell ring where a ptap ring is listed fails as the wrong type" -body {
    scratch_cell rings_wrong_ptap
    ring_block 0 0 2000 1000
    cabrel::guard_ring nwell 0 0 2000 1000
    save rings_wrong_ptap
    rings rings_wrong_ptap
} -result {{{fail rings_wrong_ptap devices ptap: guard ring of the wrong type}} 1}

test rings-wrong-nwell "a ptap ring where an nwell ring is listed fails as the wrong type" -body {
    scratch_cell rings_wrong_nwell
    ring_block 0 0 2000 1000
    cabrel::guard_ring ptap 0 0 2000 1000
    save rings_wrong_nwell
    rings rings_wrong_nwell
} -result {{{fail rings_wrong_nwell devices nwell: guard ring of the wrong type}} 1}

test rings-no-well "an n-tap ring without its n-well fails as the wrong type" -body {
    scratch_cell rings_no_well
    ring_block 0 0 2000 1000
    set ring [cabrel::guard_ring nwell 0 0 2000 1000]
    box values -10um -10um 10um 10um
    erase nwell
    save rings_no_well
    rings rings_no_well
} -result {{{fail rings_no_well devices nwell: guard ring of the wrong type}} 1}

# Rings of the listed type elsewhere do not hide a closed ring of the other
# type, and a larger ring of the other type does not hide a broken one.
test rings-wrong-near "a ptap ring with an nwell ring beside it, listed nwell, is the wrong type" -body {
    scratch_cell rings_wrong_near
    ring_block 0 0 2000 1000
    cabrel::guard_ring ptap 0 0 2000 1000
    cabrel::guard_ring nwell 4000 0 6000 1000
    save rings_wrong_near
    rings rings_wrong_near
} -result {{{fail rings_wrong_near devices nwell: guard ring of the wrong type}} 1}

test rings-wrong-pocket "the same, with the nwell ring inside a ptap ring of its own" -body {
    scratch_cell rings_wrong_pocket
    ring_block 0 0 2000 1000
    cabrel::guard_ring ptap 0 0 2000 1000
    cabrel::guard_ring nwell 6000 0 8000 1000
    cabrel::guard_ring ptap 4500 -1500 9500 2500
    save rings_wrong_pocket
    rings rings_wrong_pocket
} -result {{{fail rings_wrong_pocket devices nwell: guard ring of the wrong type}} 1}

test rings-open-inside "a cut nwell ring inside a ptap ring is open" -body {
    scratch_cell rings_open_inside
    ring_block 0 0 2000 1000
    set ring [cabrel::guard_ring nwell 0 0 2000 1000]
    ring_cut nwell $ring 1000 170
    cabrel::guard_ring ptap -3000 -3000 5000 4000
    save rings_open_inside
    rings rings_open_inside
} -result {{{fail rings_open_inside devices nwell: guard ring open}} 1}

test rings-nwell-present "an nwell ring with its well passes" -body {
    scratch_cell rings_nwell
    ring_block 0 0 2000 1000
    cabrel::guard_ring nwell 0 0 2000 1000
    save rings_nwell
    rings rings_nwell
} -result {{{ok rings_nwell devices nwell}} 0}

# PART OF THE BLOCK
test rings-part "a closed ring across the block fails as enclosing only part" -body {
    scratch_cell rings_part
    ring_block 0 0 2000 1000
    cabrel::guard_ring ptap 0 0 1000 1000
    save rings_part
    rings rings_part
} -result {{{fail rings_part devices ptap: guard ring encloses only part of the block}} 1}

# The device box takes in resistor poly and leaves out metal and li.
test rings-resistor-out "resistor poly outside the ring belongs to the block" -body {
    scratch_cell rings_resistor_out
    ring_block 0 0 2000 1000
    cabrel::guard_ring ptap 0 0 2000 1000
    cabrel::rect xpolyres 3000 0 3500 1000
    save rings_resistor_out
    rings rings_resistor_out
} -result {{{fail rings_resistor_out devices ptap: guard ring encloses only part of the block}} 1}

test rings-metal-out "metal and li outside the ring do not" -body {
    scratch_cell rings_metal_out
    ring_block 0 0 2000 1000
    cabrel::guard_ring ptap 0 0 2000 1000
    cabrel::rect metal1 3000 0 3500 1000
    cabrel::rect locali -3000 0 -2500 1000
    save rings_metal_out
    rings rings_metal_out
} -result {{{ok rings_metal_out devices ptap}} 0}

# Tap pieces that meet along an edge close a ring, and pieces that touch only
# at a corner do not, as Magic does not join them either.
test rings-corner "a ring joined along edges passes, one joined at corners is open" -body {
    foreach {name left} {rings_abut {-300 0 0 2000} rings_corner {-300 300 0 1700}} {
        scratch_cell $name
        cabrel::rect mvpsubdiff 0 0 3000 300
        cabrel::rect mvpsubdiff 2700 300 3000 2000
        cabrel::rect mvpsubdiff 0 1700 2700 2000
        cabrel::rect mvpsubdiff {*}$left
        save $name
    }
    rings rings_corner
} -result {{{ok rings_abut box 0.5 0.5 2 1.5 ptap} {fail rings_corner box 0.5 0.5 2 1.5 ptap: guard ring open}} 1}

# LIMITS
# Tap inside the box belongs to the block, so the ring may reach into the box
# as long as some of its width stays outside: 5 nm of it passes and none
# fails. The ring here stands on the 5 nm grid, so its file carries magscale.
test rings-edge "a ring touching the box passes, one lying wholly in it fails" -body {
    scratch_cell rings_edge
    cabrel::guard_ring ptap -5 0 2005 1005
    save rings_edge
    rings rings_edge
} -result [list [list \
    {ok rings_edge box -0.375 -0.37 2.375 1.375 ptap} \
    {ok rings_edge box -0.66 -0.37 2.375 1.375 ptap} \
    {fail rings_edge box -0.665 -0.37 2.375 1.375 ptap: guard ring encloses only part of the block} \
    {ok rings_edge box -0.375 -0.37 2.375 1.66 ptap} \
    {fail rings_edge box -0.375 -0.37 2.375 1.665 ptap: guard ring encloses only part of the block}] 2]

# A ring counts up to 20 um from the box: inner edges at 19.995 um and at 20 um.
foreach {case reach} {in 19995 out 20000} {
    test rings-reach-$case "a ring with its inner edge [expr {$reach / 1000.0}] um out" -body {
        scratch_cell rings_reach_$case
        ring_block 0 0 2000 1000
        set s [expr {$reach - [cabrel::ring_space ptap]}]
        cabrel::guard_ring ptap [expr {-$s}] [expr {-$s}] [expr {2000 + $s}] [expr {1000 + $s}]
        save rings_reach_$case
        lindex [rings rings_reach_$case] 0 0
    } -result [dict get {
        in  {ok rings_reach_in devices ptap}
        out {fail rings_reach_out devices ptap: guard ring missing}
    } $case]
}

# TWO BLOCKS, UNEQUAL MARGINS
# Block A at 0 0 2 1 um has its ring at the rule spacing, block B at 10 0 12 1
# um has one 4.37 um out. Each is judged alone, whichever the list names first.
proc two_blocks {name open} {
    scratch_cell $name
    ring_block 0 0 2000 1000
    ring_block 10000 0 12000 1000
    set tight [cabrel::guard_ring ptap 0 0 2000 1000]
    set far [cabrel::guard_ring ptap 6000 -4000 16000 5000]
    switch -- $open {
        tight { ring_cut ptap $tight 1000 170 }
        far   { ring_cut ptap $far 11000 170 }
    }
    save $name
}

foreach {name open a b} {
    rings_two       none    ok                          ok
    rings_two_far   far     ok                          {fail open}
    rings_two_tight tight   {fail open}                 ok
} {
    foreach order {ab ba} {
        test rings-$name-$order "two blocks, open ring $open, list order $order" -body {
            two_blocks $name $open
            lassign [rings ${name}_$order] lines failures
            set verdicts [dict create]
            foreach line $lines {
                set words [split $line]
                set verdict [lindex $words 0]
                if {$verdict eq "fail"} { lappend verdict [lindex $words end] }
                dict set verdicts [lindex $words 3] $verdict
            }
            list [dict get $verdicts 0] [dict get $verdicts 10] $failures
        } -result [list $a $b [expr {($a ne "ok") + ($b ne "ok")}]]
    }
}

# INSTANCES
# A ring drawn at the top around a pair placed as a subcell. The pair's own
# ring lies inside the use's box and does not count.
test rings-instance "a top-level ring around a use passes, and without it fails" -body {
    cabrel::build . sky130A pair -name rings_inst_pair -type nmos -w 2 -l 1 -units 2
    foreach {top ring} {rings_inst_top 1 rings_inst_bare 0} {
        scratch_cell $top
        place_use rings_inst_pair pair1 0 0
        set unit [cabrel::internal_nm]
        select cell pair1
        set box [lmap v [select bbox] { expr {$v * $unit} }]
        select clear
        if {$ring} { cabrel::guard_ring ptap {*}$box }
        save $top
    }
    rings rings_inst
} -result {{{ok rings_inst_top pair1 ptap} {fail rings_inst_bare pair1 ptap: guard ring missing} {fail rings_inst_top pair2 ptap: no use pair2 in rings_inst_top}} 2}

# UNREADABLE LAYOUTS
test rings-no-layout "a cell without a layout fails" -body {
    file delete rings_absent.mag
    rings rings_absent
} -result {{{fail rings_absent devices ptap: no layout ./rings_absent.mag}} 1}

foreach {case pattern} {
    garbled     {*rings_garbled.mag line 6: cannot read 'rect 0 0 400'}
    truncated   {*rings_truncated.mag: the file does not end in '<< end >>'}
    header      {*rings_header.mag: the first line is not 'magic'}
    orphan      {*no layout */rings_nochild.mag}
} {
    test rings-layout-$case "a $case layout fails" -body {
        lassign [rings rings_$case $cases] lines failures
        list [llength $lines] [string match "fail rings_$case devices ptap: $pattern" [lindex $lines 0]] $failures
    } -result {1 1 1}
}

# The check must read what Magic saved, not what it holds in memory.
test rings-reads-file "a ring drawn after the save is not seen" -body {
    scratch_cell rings_memory
    ring_block 0 0 2000 1000
    save rings_memory
    cabrel::guard_ring ptap 0 0 2000 1000
    rings rings_memory
} -result {{{fail rings_memory devices ptap: guard ring missing}} 1}

# RING LIST
test rings-list-missing "a missing list fails" -body {
    cabrel::check_rings [file join $cases no_such.rings] . $flat
} -returnCodes error -result "cabrel: cannot read the ring list [file join $cases no_such.rings]"

foreach {case pattern} {
    fields      {*list_fields.rings line 3: expected CELL BLOCK TYPE, got 'rings_present devices'}
    type        {*list_type.rings line 2: unknown ring type 'ntap'; known types are ptap nwell}
    box         {*list_box.rings line 2: a box block is box X1 Y1 X2 Y2 in um, got 'box 0 0 2'}
    grid        {*list_grid.rings line 2: 2.0025 um is off the 0.005 um grid}
    area        {*list_area.rings line 2: box 2 0 2 1 has no area}
    number      {*list_number.rings line 2: '2u' is not a length in um}
    garbled     {*list_garbled.rings line 2: cannot read 'rings_present {devices} ptap'}
    empty       {cabrel: the ring list *list_empty.rings holds no entries}
} {
    test rings-list-$case "a list with a bad line ($case) fails" -body {
        cabrel::check_rings [file join $cases rings_list_$case.rings] . $flat
    } -returnCodes error -match glob -result $pattern
}

# SWEPT INSTANCES
test rings-swept "swept pmos and nmos pairs and a ring on its own pass" -body {
    foreach cell [cabrel::sweep] {
        lassign $cell name part options
        if {$name in {abba_p_w2_l1_u2 abba_n_w0p42_l0p5_u2 guard_nwell_4x2}} {
            cabrel::build . sky130A $part -name $name {*}$options
        }
    }
    rings rings_swept
} -result {{{ok abba_p_w2_l1_u2 devices nwell} {ok abba_n_w0p42_l0p5_u2 devices ptap} {ok guard_nwell_4x2 box 0 0 4 2 nwell}} 0}

test rings-swept-unnamed "with the sweep, every swept instance the list leaves out fails" -body {
    lassign [rings rings_swept . 1] lines failures
    list [llength [lsearch -all $lines {fail * swept instance not named in *}]] $failures
} -result [list [expr {[llength [cabrel::sweep]] - 3}] [expr {[llength [cabrel::sweep]] - 3}]]

test rings-sweep-list "cabrel/sweep.rings names every swept instance" -body {
    set named [lmap entry [cabrel::read_ring_list [file join $root cabrel sweep.rings]] { lindex $entry 1 }]
    lmap cell [cabrel::sweep] {
        if {[lindex $cell 0] in $named} { continue }
        lindex $cell 0
    }
} -result {}

# SCRIPT
# check_rings.tcl in a second Magic: the exit status and the lines it prints.
proc run_check {list} {
    global env root
    set saved [array get env RING_*]
    array unset env RING_*
    if {$list ne ""} {
        set env(RING_LIST) [file join $::cases $list.rings]
        set env(RING_LAYOUTS) .
        set env(RING_SCRATCH) $::flat
    }
    set magic [list magic -dnull -noconsole -rcfile \
        [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]]
    set status [catch {exec {*}$magic [file join $root cabrel check_rings.tcl] < /dev/null 2>@1} output]
    array unset env RING_*
    array set env $saved
    set lines [lsearch -all -inline -regexp [split $output \n] {^(ok|fail|rings:|cabrel:) }]
    return [list $status [lmap line $lines { regsub {, [0-9.]+ s$} $line {} }]]
}

test rings-script-pass "the script exits 0 when every block passes" -body {
    run_check rings_present
} -result {0 {{ok rings_present devices ptap} {rings: 1 ok, 0 failed}}}

test rings-script-fail "the script exits non-zero when a block fails" -body {
    run_check rings_deleted
} -result {1 {{fail rings_deleted devices ptap: guard ring missing} {rings: 0 ok, 1 failed}}}

test rings-script-unset "the script exits non-zero without its list" -body {
    run_check ""
} -result {1 {{cabrel: check_rings.tcl needs RING_LIST, RING_LAYOUTS and RING_SCRATCH set}}}
