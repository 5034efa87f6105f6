# BUILD
# Draws one part into folder as NAME.mag and NAME.spice. Anything left from an
# earlier build of the same name goes first, so that a refused part leaves no
# layout at all.
proc cabrel::build {folder kit part args} {
    require_kit $kit
    if {$part ni {pair mirror guard ladder divider}} {
        error "cabrel: no part named '$part'; parts are pair, mirror, guard, ladder and divider"
    }
    set name ""
    foreach {key value} $args {
        if {$key eq "-name"} { set name $value }
    }
    if {$name eq ""} {
        error "cabrel: $part needs -name"
    }
    set name [cell_name $part $name]
    file mkdir $folder
    file delete -- [file join $folder $name.mag] [file join $folder $name.spice]
    set record [$part {*}$args]
    save_cell $folder $name
    write_netlist $record [file join $folder $name.spice]
    return $record
}

# Magic takes a path given to save as a new cell name, so save from inside
# the folder, and check that the file is really there.
proc cabrel::save_cell {folder name} {
    file mkdir $folder
    file delete -- [file join $folder $name.mag]
    set here [pwd]
    cd $folder
    set failed [catch {save $name} message]
    cd $here
    set mag [file join $folder $name.mag]
    if {$failed || ![file exists $mag]} {
        error "cabrel: Magic did not save $mag $message"
    }
    return $mag
}

# Every swept instance into folder.
proc cabrel::build_sweep {folder kit} {
    foreach cell [sweep] {
        lassign $cell name part options
        build $folder $kit $part -name $name {*}$options
    }
}
