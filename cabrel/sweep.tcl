namespace eval cabrel {
    # SWEPT INSTANCES
    # pair: type, unit W (um), unit L (um), units per side
    variable sweep_pair {
        {nmos 0.42 0.5 2}
        {nmos 0.42 1 4}
        {nmos 2 1 4}
        {nmos 7.5 1 4}
        {nmos 2 0.5 4}
        {nmos 2 2.5 4}
        {nmos 2 1 2}
        {nmos 2 1 8}
        {nmos 7.5 2.5 4}
        {pmos 0.42 0.5 2}
        {pmos 0.42 1 4}
        {pmos 2 1 4}
        {pmos 7.5 1 4}
        {pmos 2 0.5 4}
        {pmos 2 2.5 4}
        {pmos 2 1 2}
        {pmos 2 1 8}
        {pmos 7.5 2.5 4}
    }

    # guard: ring type, enclosed box width and height (um)
    variable sweep_guard {
        {ptap 0.29 0.29}
        {ptap 4 2}
        {ptap 30 12}
        {nwell 0.29 0.29}
        {nwell 4 2}
        {nwell 30 12}
    }
}

proc cabrel::tag {value} {
    return [string map {. p} $value]
}

proc cabrel::pair_name {type w l units} {
    return "abba_[string index $type 0]_w[tag $w]_l[tag $l]_u$units"
}

proc cabrel::guard_name {type width height} {
    return "guard_${type}_[tag $width]x[tag $height]"
}

# Every swept instance as {name part options}.
proc cabrel::sweep {} {
    variable sweep_pair
    variable sweep_guard
    set cells {}
    foreach entry $sweep_pair {
        lassign $entry type w l units
        lappend cells [list [pair_name $type $w $l $units] pair \
            [list -type $type -w $w -l $l -units $units]]
    }
    foreach entry $sweep_guard {
        lassign $entry type width height
        lappend cells [list [guard_name $type $width $height] guard \
            [list -type $type -width $width -height $height]]
    }
    return $cells
}
