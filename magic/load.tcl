# Magic's load creates an empty cell when its file is missing or its header is refused, so each case is
# an error here.

proc has_paint {} {
    select top cell
    set bounds [box values]
    select clear
    box values {*}$bounds
    select area
    set layers [lindex [what -list] 0]
    select clear
    return [expr {[llength $layers] > 0}]
}

proc load_cell {cell mag} {
    if {![file isfile $mag]} {
        error "$mag is missing"
    }
    if {[file rootname [file tail $mag]] ne $cell} {
        error "$mag does not hold a cell named $cell"
    }
    load [file rootname $mag] -dereference
    if {[cellname list self] ne $cell} {
        error "Magic loaded [cellname list self] from $mag"
    }
    if {![has_paint]} {
        error "$mag has no paint (an empty cell, or a header that Magic rejected)"
    }
}
