namespace eval cabrel {
    # Layers the check reads, by their names in a .mag file.
    variable ring_read
    array set ring_read {
        ptap    {psubdiff psubdiffcont mvpsubdiff mvpsubdiffcont}
        ntap    {nsubdiff nsubdiffcont mvnsubdiff mvnsubdiffcont}
        well    {nwell}
        device  {
            nmos scnmos npd npass pmos scpmos scpmoshvt ppu nnmos mvnmos mvpmos
            mvnnmos mvnmosesd mvpmosesd varactor mvvaractor pmoslvt pmosmvt pmoshvt
            nmoslvt varactorhvt nsonos sramnvar srampvar
            ndiff pdiff mvndiff mvpdiff ndiffc pdiffc mvndiffc mvpdiffc extdrain
            poly polycont xpolycontact
            npolyres ppolyres xpolyres ndiffres pdiffres mvndiffres mvpdiffres rmp
            pdiode ndiode nndiode pdiodec ndiodec nndiodec mvpdiode mvndiode
            mvpdiodec mvndiodec pdiodelvt pdiodehvt ndiodelvt pdiodelvtc pdiodehvtc
            ndiodelvtc
        }
    }

    # A ring counts only where its inner edge lies less than this far from the
    # block's box, nm. The flood runs in that window and no further.
    variable ring_reach 20000

    variable ring_scratch_cell rings_flat
}

# RING LIST
# One entry a line: CELL BLOCK TYPE, where BLOCK is devices, the use id of a
# subcell, or box X1 Y1 X2 Y2 in um. Returns {line cell block type} a line,
# block as {devices}, {use ID} or {box x1 y1 x2 y2} in nm.
proc cabrel::read_ring_list {path} {
    if {![file readable $path] || [file isdirectory $path]} {
        error "cabrel: cannot read the ring list $path"
    }
    set in [open $path]
    set text [read $in]
    close $in

    set entries {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [lindex [split $line #] 0]]
        if {$line eq ""} { continue }
        set where "cabrel: $path line $number"
        if {![regexp {^[A-Za-z0-9_. \t-]+$} $line]} {
            error "$where: cannot read '$line'"
        }
        set fields [regexp -all -inline {\S+} $line]
        set cell [lindex $fields 0]
        set type [lindex $fields end]
        set block [lrange $fields 1 end-1]
        if {[llength $fields] < 3} {
            error "$where: expected CELL BLOCK TYPE, got '$line'"
        }
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $cell]} {
            error "$where: '$cell' is not a cell name"
        }
        if {$type ni [ring_types]} {
            error "$where: unknown ring type '$type'; known types are [ring_types]"
        }
        if {[lindex $block 0] eq "box"} {
            if {[llength $block] != 5} {
                error "$where: a box block is box X1 Y1 X2 Y2 in um, got '[join $block]'"
            }
            set corners {}
            foreach value [lrange $block 1 end] {
                lappend corners [list_um $where $value]
            }
            lassign $corners x1 y1 x2 y2
            if {$x1 >= $x2 || $y1 >= $y2} {
                error "$where: box [join [lrange $block 1 end]] has no area"
            }
            set block [list box {*}$corners]
        } elseif {[llength $block] != 1} {
            error "$where: expected CELL BLOCK TYPE, got '$line'"
        } elseif {$block eq "devices"} {
            set block [list devices]
        } elseif {[regexp {^[A-Za-z_][A-Za-z0-9_]*$} $block]} {
            set block [list use $block]
        } else {
            error "$where: '$block' is not devices, a use id or a box"
        }
        lappend entries [list $number $cell $block $type]
    }
    if {$entries eq {}} {
        error "cabrel: the ring list $path holds no entries"
    }
    return $entries
}

proc cabrel::list_um {where value} {
    if {![string is double -strict $value]} {
        error "$where: '$value' is not a length in um"
    }
    set nm [expr {round($value * 1000.0)}]
    if {abs($value * 1000.0 - $nm) > 1e-6 || $nm % 5} {
        error "$where: $value um is off the 0.005 um grid"
    }
    return $nm
}

# The block as the list wrote it, for messages.
proc cabrel::block_text {block} {
    switch -- [lindex $block 0] {
        devices { return devices }
        use     { return [lindex $block 1] }
        box     { return [join [concat box [lmap nm [lrange $block 1 end] {um_value $nm}]]] }
    }
}

# MAG FILES
# Reads a .mag file strictly, because Magic loads a garbled one without a
# word and a check that reads less than the file would pass it. Returns a
# dict: unit (nm per file unit), rects (layer to {x1 y1 x2 y2} in nm), uses
# ({cell id path} each).
proc cabrel::read_mag {path} {
    if {![file readable $path] || [file isdirectory $path]} {
        error "cabrel: cannot read the layout $path"
    }
    set in [open $path]
    set lines [split [string trimright [read $in]] \n]
    close $in

    set where "cabrel: $path"
    if {[lindex $lines 0] ne "magic"} {
        error "$where: the first line is not 'magic'"
    }
    if {[string trim [lindex $lines end]] ne "<< end >>"} {
        error "$where: the file does not end in '<< end >>'"
    }
    set lambda [lambda_nm]
    set scale {1 1}
    set layer ""
    set keep 0
    array set raw {}
    set uses {}
    set number 0
    foreach line $lines {
        incr number

        # rect lines first, as they are nearly all of a layout
        if {[string equal -length 5 $line "rect "]} {
            if {[scan $line "rect %d %d %d %d %s" x1 y1 x2 y2 extra] != 4 || $layer eq ""} {
                error "$where line $number: cannot read '$line'"
            }
            if {$keep} { lappend raw($layer) [list $x1 $y1 $x2 $y2] }
            continue
        }

        set fields [regexp -all -inline {\S+} $line]
        set key [lindex $fields 0]
        set values [lrange $fields 1 end]
        set bad "$where line $number: cannot read '$line'"
        switch -- $key {
            "" - magic - timestamp - array - transform - box - port - string -
            rlabel - flabel - label - parameters {}
            tech {
                if {$values ne [tech name]} {
                    error "$where: drawn for technology '$values', not '[tech name]'"
                }
            }
            magscale {
                if {![regexp {^[1-9][0-9]* [1-9][0-9]*$} $values]} { error $bad }
                set scale $values
            }
            << {
                if {[llength $fields] != 3 || [lindex $fields 2] ne ">>"} { error $bad }
                set layer [lindex $fields 1]
                set keep [ring_layer $layer]
            }
            tri {
                # Only Manhattan geometry is read exactly.
                if {$keep} {
                    error "$where line $number: a triangle on $layer, which the check cannot read"
                }
            }
            use {
                if {[llength $values] < 2 || [llength $values] > 3} { error $bad }
                lappend uses $values
            }
            default { error $bad }
        }
    }
    if {$layer ne "end"} {
        error "$where: '<< end >>' is not the last section"
    }

    lassign $scale m n
    if {($lambda * $m) % $n} {
        error "$where: magscale $m $n is off the kit's 5 nm grid"
    }
    set unit [expr {$lambda * $m / $n}]
    set rects [dict create]
    foreach name [array names raw] {
        dict set rects $name [lmap r $raw($name) {
            lassign $r x1 y1 x2 y2
            list [expr {$x1 * $unit}] [expr {$y1 * $unit}] [expr {$x2 * $unit}] [expr {$y2 * $unit}]
        }]
    }
    return [dict create unit $unit rects $rects uses $uses]
}

proc cabrel::ring_layer {name} {
    variable ring_read
    foreach group [array names ring_read] {
        if {$name in $ring_read($group)} { return 1 }
    }
    return 0
}

# Magic's internal unit and lambda, in nm.
proc cabrel::internal_nm {} {
    box values 0 0 1um 1um
    set units [lindex [box values] 2]
    if {1000 % $units} {
        error "cabrel: Magic's internal unit is not a whole number of nm"
    }
    return [expr {1000 / $units}]
}

proc cabrel::lambda_nm {} {
    lassign [tech lambda] a b
    return [expr {[internal_nm] * $b / $a}]
}

# Every cell in the hierarchy under cell, parents first, each read strictly.
proc cabrel::mag_tree {folder cell} {
    set order {}
    set pending [list $cell [file join $folder $cell.mag]]
    set seen [dict create]
    while {[llength $pending]} {
        set pending [lassign $pending name path]
        if {[dict exists $seen $name]} { continue }
        if {![file exists $path]} {
            error "cabrel: no layout $path"
        }
        set mag [read_mag $path]
        dict set seen $name $mag
        lappend order $name
        foreach use [dict get $mag uses] {
            lassign $use child id where
            set dir [expr {$where eq "" ? [file dirname $path] : [file join [file dirname $path] $where]}]
            lappend pending $child [file join $dir $child.mag]
        }
    }
    return [list $order [dict get $seen $cell]]
}

# FLATTENED LAYOUT
# Loads cell from folder, notes the box of every use, flattens it and reads the
# flattened copy back from scratch. Returns a dict: rects (layer to rects in
# nm) and uses (id to box in nm).
proc cabrel::ring_layout {folder cell scratch} {
    variable ring_scratch_cell
    lassign [mag_tree $folder $cell] tree top
    set cells [concat $ring_scratch_cell $tree]

    # Magic keeps a cell it has in memory rather than read its file, so every
    # cell of the tree goes first, and goes again afterwards so that the next
    # cell checked finds none of them.
    drop_cells $cells
    set failed [catch {flat_layout $folder $cell $scratch [dict get $top uses]} result]
    drop_cells $cells
    if {$failed} {
        error $result
    }
    return $result
}

# Cells out of Magic's memory, each after every cell that uses it. A cell in
# memory that uses one of them goes too, saved or not, since Magic cannot drop
# a cell while another holds it.
proc cabrel::drop_cells {cells} {
    foreach name $cells {
        if {$name ni [cellname list allcells]} { continue }
        foreach parent [cellname list parents $name] {
            drop_cells [list $parent]
        }
        cellname delete $name -noprompt
        if {$name in [cellname list allcells]} {
            error "cabrel: cannot drop the copy of $name that Magic holds in memory"
        }
    }
}

proc cabrel::flat_layout {folder cell scratch uses} {
    variable ring_scratch_cell
    set here [pwd]
    cd $folder
    set failed [catch {load $cell -silent} message]
    cd $here
    if {$failed} {
        error "cabrel: Magic did not load $cell from $folder: $message"
    }

    set unit [internal_nm]
    set boxes [dict create]
    foreach use $uses {
        set id [lindex $use 1]
        select clear
        select cell $id
        set box [select bbox]
        select clear
        if {[llength $box] != 4} {
            error "cabrel: Magic gave no box for the use $id in $cell"
        }
        dict set boxes $id [lmap v $box { expr {$v * $unit} }]
    }

    file mkdir $scratch
    set flat [file join $scratch $ring_scratch_cell.mag]
    file delete -- $flat
    flatten -nolabels $ring_scratch_cell
    load $ring_scratch_cell -silent
    cd $scratch
    set failed [catch {save $ring_scratch_cell} message]
    cd $here
    if {$failed || ![file exists $flat]} {
        error "cabrel: Magic did not save the flattened $cell to $flat $message"
    }
    set mag [read_mag $flat]
    return [dict create rects [dict get $mag rects] uses $boxes]
}

proc cabrel::layout_rects {layout group} {
    variable ring_read
    set rects {}
    foreach layer $ring_read($group) {
        if {[dict exists $layout rects $layer]} {
            lappend rects {*}[dict get $layout rects $layer]
        }
    }
    return $rects
}

# BLOCK BOX
proc cabrel::block_box {layout cell block} {
    switch -- [lindex $block 0] {
        box { return [lrange $block 1 end] }
        use {
            set id [lindex $block 1]
            if {![dict exists $layout uses $id]} {
                error "no use $id in $cell"
            }
            return [dict get $layout uses $id]
        }
        devices {
            set box {}
            foreach r [layout_rects $layout device] {
                set box [bbox_union $box $r]
            }
            if {$box eq ""} {
                error "no device layers in $cell"
            }
            return $box
        }
    }
}

# RECTANGLES
proc cabrel::rect_and {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set x1 [expr {max($ax1, $bx1)}]
    set y1 [expr {max($ay1, $by1)}]
    set x2 [expr {min($ax2, $bx2)}]
    set y2 [expr {min($ay2, $by2)}]
    if {$x1 >= $x2 || $y1 >= $y2} { return {} }
    return [list $x1 $y1 $x2 $y2]
}

# Parts of rect a outside rect b.
proc cabrel::rect_minus {a b} {
    set overlap [rect_and $a $b]
    if {$overlap eq ""} { return [list $a] }
    lassign $a ax1 ay1 ax2 ay2
    lassign $overlap ox1 oy1 ox2 oy2
    set parts {}
    foreach part [list \
            [list $ax1 $ay1 $ox1 $ay2] [list $ox2 $ay1 $ax2 $ay2] \
            [list $ox1 $ay1 $ox2 $oy1] [list $ox1 $oy2 $ox2 $ay2]] {
        lassign $part x1 y1 x2 y2
        if {$x1 < $x2 && $y1 < $y2} { lappend parts $part }
    }
    return $parts
}

proc cabrel::rects_in {rects window} {
    set inside {}
    foreach r $rects {
        set clipped [rect_and $r $window]
        if {$clipped ne ""} { lappend inside $clipped }
    }
    return $inside
}

proc cabrel::rects_outside {rects box} {
    set outside {}
    foreach r $rects {
        lappend outside {*}[rect_minus $r $box]
    }
    return $outside
}

# Every piece where a rect of a meets a rect of b.
proc cabrel::rects_and {a b} {
    set both {}
    foreach ra $a {
        foreach rb $b {
            set r [rect_and $ra $rb]
            if {$r ne ""} { lappend both $r }
        }
    }
    return $both
}

# COMPRESSED GRID
# The edges of the window and of every rect cut the window into cells that are
# either wholly covered by a rect or wholly free, so a fill over the cells is
# exact on any grid.
proc cabrel::grid_new {window rects} {
    lassign $window wx1 wy1 wx2 wy2
    set xs [list $wx1 $wx2]
    set ys [list $wy1 $wy2]
    foreach r $rects {
        lassign $r x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    return [dict create xs $xs ys $ys nx [expr {[llength $xs] - 1}] ny [expr {[llength $ys] - 1}]]
}

# Cell index ranges {i1 j1 i2 j2} (i2, j2 exclusive) of a rect on the grid.
proc cabrel::grid_span {grid r} {
    lassign $r x1 y1 x2 y2
    set xs [dict get $grid xs]
    set ys [dict get $grid ys]
    return [list [lsearch -sorted -integer -exact $xs $x1] [lsearch -sorted -integer -exact $ys $y1] \
                 [lsearch -sorted -integer -exact $xs $x2] [lsearch -sorted -integer -exact $ys $y2]]
}

# 1 for every cell under one of rects, 0 elsewhere; cell (i, j) at i x ny + j.
proc cabrel::grid_mark {grid rects} {
    set ny [dict get $grid ny]
    set marks [lrepeat [expr {[dict get $grid nx] * $ny}] 0]
    foreach r $rects {
        lassign [grid_span $grid $r] i1 j1 i2 j2
        for {set i $i1} {$i < $i2} {incr i} {
            set base [expr {$i * $ny}]
            for {set j $j1} {$j < $j2} {incr j} {
                lset marks [expr {$base + $j}] 1
            }
        }
    }
    return $marks
}

# FLOOD
# Spreads from seeds, by default every cell on the window's edge, through
# cells that are not blocked. Steps go to all eight neighbours, so two tap
# pieces that touch only at a corner leave a way through, as they leave the
# tap unjoined.
proc cabrel::grid_fill {grid blocked {seeds {}}} {
    set nx [dict get $grid nx]
    set ny [dict get $grid ny]
    if {$seeds eq {}} {
        for {set i 0} {$i < $nx} {incr i} {
            lappend seeds [expr {$i * $ny}] [expr {$i * $ny + $ny - 1}]
        }
        for {set j 0} {$j < $ny} {incr j} {
            lappend seeds $j [expr {($nx - 1) * $ny + $j}]
        }
    }
    set reached [lrepeat [expr {$nx * $ny}] 0]
    set queue {}
    foreach k $seeds {
        if {![lindex $blocked $k] && ![lindex $reached $k]} {
            lset reached $k 1
            lappend queue $k
        }
    }

    for {set next 0} {$next < [llength $queue]} {incr next} {
        set k [lindex $queue $next]
        set i [expr {$k / $ny}]
        set j [expr {$k % $ny}]
        for {set a [expr {max($i - 1, 0)}]} {$a <= min($i + 1, $nx - 1)} {incr a} {
            for {set b [expr {max($j - 1, 0)}]} {$b <= min($j + 1, $ny - 1)} {incr b} {
                set n [expr {$a * $ny + $b}]
                if {![lindex $reached $n] && ![lindex $blocked $n]} {
                    lset reached $n 1
                    lappend queue $n
                }
            }
        }
    }
    return $reached
}

# Cells of the grid inside box.
proc cabrel::grid_cells {grid box} {
    set ny [dict get $grid ny]
    lassign [grid_span $grid $box] i1 j1 i2 j2
    set cells {}
    for {set i $i1} {$i < $i2} {incr i} {
        for {set j $j1} {$j < $j2} {incr j} {
            lappend cells [expr {$i * $ny + $j}]
        }
    }
    return $cells
}

# CLOSURE
# Taps inside the block's box belong to the block, so only taps outside it can
# close a ring around it. The ring is closed when the flood from the window
# edge does not reach the box. With inner, none of inner's area may lie in the
# hole between the ring and the box, which a flood from the box finds.
proc cabrel::ring_closed {window box taps {inner {}}} {
    set taps [rects_outside [rects_in $taps $window] $box]
    set inner [rects_outside [rects_in $inner $window] $box]
    set grid [grid_new $window [concat $taps $inner [list $box]]]
    set blocked [grid_mark $grid $taps]
    set cells [grid_cells $grid $box]
    set reached [grid_fill $grid $blocked]
    foreach k $cells {
        if {[lindex $reached $k]} { return 0 }
    }
    if {$inner ne {}} {
        set hole [grid_fill $grid $blocked $cells]
        foreach r $inner {
            foreach k [grid_cells $grid $r] {
                if {[lindex $hole $k]} { return 0 }
            }
        }
    }
    return 1
}

# A ring crosses the block when some free part of the box is shut off from
# the window edge by all the taps, but not by the taps inside the box alone.
proc cabrel::ring_crosses {window box taps} {
    set taps [rects_in $taps $window]
    set grid [grid_new $window [concat $taps [list $box]]]
    set tap [grid_mark $grid $taps]
    set inside [grid_mark $grid [list $box]]
    set all [grid_fill $grid $tap]
    set own [grid_fill $grid [lmap t $tap b $inside { expr {$t && $b} }]]
    foreach k [grid_cells $grid $box] {
        if {![lindex $tap $k] && ![lindex $all $k] && [lindex $own $k]} { return 1 }
    }
    return 0
}

# VERDICT
# ok, wrong, missing, part or open, for a ring of type around box. A closed
# ring of another type is the wrong type only when no tap of the listed type
# lies inside it, so that a broken ring inside a larger ring of the other type
# reads as open.
proc cabrel::ring_verdict {layout box type} {
    variable ring_reach
    lassign $box x1 y1 x2 y2
    set window [list [expr {$x1 - $ring_reach}] [expr {$y1 - $ring_reach}] \
                    [expr {$x2 + $ring_reach}] [expr {$y2 + $ring_reach}]]
    set ptap [rects_in [layout_rects $layout ptap] $window]
    set ntap [rects_in [layout_rects $layout ntap] $window]
    set well [rects_in [layout_rects $layout well] $window]

    # An n-tap counts for an nwell ring only where n-well lies under it.
    if {$type eq "ptap"} {
        set taps $ptap
        set others [list $ntap]
    } else {
        set taps [rects_and $ntap $well]
        set others [list $ptap $ntap]
    }

    if {[ring_closed $window $box $taps]} { return ok }
    foreach other $others {
        if {[ring_closed $window $box $other $taps]} { return wrong }
    }
    if {[rects_outside $taps $box] eq {}} { return missing }
    if {[ring_crosses $window $box $taps]} { return part }
    return open
}

proc cabrel::verdict_text {verdict} {
    return [dict get {
        missing "guard ring missing"
        open    "guard ring open"
        wrong   "guard ring of the wrong type"
        part    "guard ring encloses only part of the block"
    } $verdict]
}

# CHECK
# Judges every entry of the list on the layouts in folder. With swept, every
# swept instance must also be named. Returns {lines failures}, a line an entry
# (ok CELL BLOCK TYPE, or fail CELL BLOCK TYPE: why) and one a missing name.
proc cabrel::check_rings {list folder scratch {swept 0}} {
    set entries [read_ring_list $list]
    set lines {}
    set failures 0
    set layouts [dict create]
    foreach entry $entries {
        lassign $entry number cell block type
        set name "$cell [block_text $block] $type"
        if {![dict exists $layouts $cell]} {
            if {[catch {ring_layout $folder $cell $scratch} layout]} {
                set layout [list error [regsub {^cabrel: } $layout {}]]
            }
            dict set layouts $cell $layout
        }
        set layout [dict get $layouts $cell]
        if {[dict exists $layout error]} {
            lappend lines "fail $name: [dict get $layout error]"
            incr failures
            continue
        }
        if {[catch {block_box $layout $cell $block} box]} {
            lappend lines "fail $name: $box"
            incr failures
            continue
        }
        set verdict [ring_verdict $layout $box $type]
        if {$verdict eq "ok"} {
            lappend lines "ok $name"
        } else {
            lappend lines "fail $name: [verdict_text $verdict]"
            incr failures
        }
    }

    if {$swept} {
        set named [lsort -unique [lmap entry $entries { lindex $entry 1 }]]
        foreach cell [sweep] {
            set name [lindex $cell 0]
            if {$name ni $named} {
                lappend lines "fail $name: swept instance not named in $list"
                incr failures
            }
        }
    }
    return [list $lines $failures]
}
