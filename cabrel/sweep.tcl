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
        {pmos 2.5 6 4}
    }

    # mirror: type, unit W (um), unit L (um), ratio 1:N. The 8 x 4 um
    # instances are the preamp tail size that the copy rows measure.
    variable sweep_mirror {
        {nmos 2 1 1}
        {nmos 2 1 2}
        {nmos 2 1 4}
        {nmos 2 1 8}
        {nmos 0.42 1 2}
        {nmos 8 1 2}
        {nmos 2 0.5 2}
        {nmos 2 4 2}
        {nmos 0.42 0.5 16}
        {nmos 8 4 4}
        {pmos 2 1 1}
        {pmos 2 1 2}
        {pmos 2 1 4}
        {pmos 2 1 8}
        {pmos 0.42 1 2}
        {pmos 8 1 2}
        {pmos 2 0.5 2}
        {pmos 2 4 2}
        {pmos 0.42 0.5 16}
        {pmos 8 4 4}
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

    # ladder: segments, segment W and L (um)
    variable sweep_ladder {
        {4 2.85 5.7}
        {8 2.85 5.7}
        {32 2.85 5.7}
        {32 1.41 2.82}
        {8 5.73 11.4}
        {2 0.35 0.51}
        {64 0.69 1.38}
    }

    # divider: units above and below OUT, unit W and L (um). The first is the
    # converter's 4:1 of 100 kohm units.
    variable sweep_divider {
        {4 1 2.85 139.635}
        {1 1 0.35 0.51}
        {1 1 0.69 4}
        {2 3 1.41 10}
        {3 2 5.73 20}
    }
}

proc cabrel::tag {value} {
    return [string map {. p} $value]
}

proc cabrel::pair_name {type w l units} {
    return "abba_[string index $type 0]_w[tag $w]_l[tag $l]_u$units"
}

proc cabrel::mirror_name {type w l ratio} {
    return "mirror_[string index $type 0]_w[tag $w]_l[tag $l]_n$ratio"
}

proc cabrel::guard_name {type width height} {
    return "guard_${type}_[tag $width]x[tag $height]"
}

proc cabrel::ladder_name {segments w l} {
    return "ladder_w[tag $w]_l[tag $l]_s$segments"
}

proc cabrel::divider_name {above below w l} {
    return "divider_a${above}_b${below}_w[tag $w]_l[tag $l]"
}

# Every swept instance as {name part options}.
proc cabrel::sweep {} {
    variable sweep_pair
    variable sweep_mirror
    variable sweep_guard
    variable sweep_ladder
    variable sweep_divider
    set cells {}
    foreach entry $sweep_pair {
        lassign $entry type w l units
        lappend cells [list [pair_name $type $w $l $units] pair \
            [list -type $type -w $w -l $l -units $units]]
    }
    foreach entry $sweep_mirror {
        lassign $entry type w l ratio
        lappend cells [list [mirror_name $type $w $l $ratio] mirror \
            [list -type $type -w $w -l $l -ratio $ratio]]
    }
    foreach entry $sweep_guard {
        lassign $entry type width height
        lappend cells [list [guard_name $type $width $height] guard \
            [list -type $type -width $width -height $height]]
    }
    foreach entry $sweep_ladder {
        lassign $entry segments w l
        lappend cells [list [ladder_name $segments $w $l] ladder \
            [list -segments $segments -w $w -l $l]]
    }
    foreach entry $sweep_divider {
        lassign $entry above below w l
        lappend cells [list [divider_name $above $below $w $l] divider \
            [list -above $above -below $below -w $w -l $l]]
    }
    return $cells
}

# Ports of a part in subcircuit order, without drawing it.
proc cabrel::ports {part options} {
    switch -- $part {
        pair    { return {DA DB GA GB S B} }
        mirror  { return {IN OUT VC S B} }
        guard   { return {B} }
        ladder  { return [ladder_ports [dict get $options -segments]] }
        divider { return [divider_ports] }
    }
    error "cabrel: no part named '$part'"
}
