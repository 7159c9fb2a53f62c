source [file join [file dirname [info script]] load.tcl]

# generator named on the first line
proc stamp_lef {path cell source} {
    set channel [open $path r]
    set body [read $channel]
    close $channel

    set channel [open $path w]
    puts $channel "# LEF of $cell, written by Magic [package present Tclmagic] lef write from $source"
    puts -nonewline $channel $body
    close $channel
}

proc write_views {cell mag gds lef} {
    load_cell $cell $mag

    file mkdir [file dirname $gds] [file dirname $lef]
    gds write $gds
    lef write $lef
    foreach path [list $gds $lef] {
        if {![file isfile $path] || [file size $path] == 0} {
            error "Magic wrote no $path"
        }
    }
    stamp_lef $lef $cell $mag
}

proc main {} {
    global env

    if {![info exists env(CELL)] || $env(CELL) eq ""} {
        error "CELL is not set"
    }
    set cell $env(CELL)
    set mag build/mag/$cell.mag
    set gds build/gds/$cell.gds
    set lef build/lef/$cell.lef
    if {[info exists env(VIEWS_MAG)]} { set mag $env(VIEWS_MAG) }
    if {[info exists env(VIEWS_GDS)]} { set gds $env(VIEWS_GDS) }
    if {[info exists env(VIEWS_LEF)]} { set lef $env(VIEWS_LEF) }

    # stale views must not survive a failed run
    file delete -force $gds $lef
    if {[catch {write_views $cell $mag $gds $lef} message]} {
        catch {file delete -force $gds $lef}
        error "$cell: $message"
    }
    puts "views: $cell: wrote $gds and $lef"
}

# Magic goes on reading commands after an uncaught error and then exits 0, so
# every error is caught here and turned into an exit status.
if {[catch main message]} {
    puts stderr "views: $message"
    exit 1
}
exit 0
