namespace eval cabrel {
    # SKY130 periphery rule values, nm, as the generators use them.
    # Thick-oxide (MV) variants are the ones that apply to g5v0d10v5 devices.
    variable rule
    array set rule {
        difftap.1       150
        difftap.3       270
        difftap.9       340
        difftap.11      130
        difftap.14      290
        difftap.15a     300
        difftap.15b     370
        difftap.17      330
        difftap.19      330
        poly.1a         150
        poly.2          210
        poly.5          55
        poly.7          250
        poly.8          130
        poly.9          480
        licon.1         170
        licon.2         170
        licon.5a        40
        licon.5c        60
        licon.7         120
        licon.8         50
        licon.8a        80
        licon.11        55
        licon.14        190
        licon.9         235
        li.1            170
        li.3            170
        li.5            80
        li.6            56100
        ct.1            170
        ct.2            190
        ct.4            30
        m1.5            60
        m1.1            140
        m1.2            140
        m1.3a           280
        m1.6            83000
        via.1a          150
        via.4a          55
        via.5a          85
        m2.1            140
        m2.2            140
        m2.4            55
        m2.5            85
        nwell.1         840
        nwell.2a        1270
    }

    # Device limits of the kit's g5v0d10v5 models, nm.
    variable device
    array set device {
        w.min   420
        w.max   100000
        l.min   500
        l.max   20000
        grid    5
    }
}

proc cabrel::rule {name} {
    variable rule
    if {![info exists rule($name)]} {
        error "cabrel: no rule named '$name' in the rules table"
    }
    return $rule($name)
}
