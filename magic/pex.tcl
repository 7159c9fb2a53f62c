# Extraction for the leakage study: one cell, flattened into a throwaway copy that is never saved, written
# as two netlists with distributed source and drain areas (ext2spice -d), one without and one with the
# resistance of its nets (extresist off and on). The recipe follows the reference threads "Speeding up
# parasitic simulations with cthresh and rthresh" (the flattened copy, set SUB 0, extresist tolerance 10,
# rthresh never set) and "Source and drain area and capacitance in post-extraction netlists" (ext2spice -d).
#
#   CELL      the cell
#   PEX_MAG   its .mag file; build/mag/CELL.mag when unset, or a kit cell's file where it lies under
#             $PDK_ROOT, which is read and never copied
#   PEX_NETS  cellgen's list of internal nets with a rectangle of each (build/mag/CELL.nets), labelled on
#             the copy so that the netlists name them as the schematic does; kit cells have none
#   PEX_OUT   folder of the netlists, CELL.off.spice and CELL.on.spice; build/pex when unset
#
# cthresh is 0.01 fF. The study reads its figures at DC, where capacitors carry no current, so the
# threshold only bounds the netlist's size: 0.01 fF is a sixteenth of the smallest gate's capacitance
# (0.16 fF for nfet_01v8 at 0.42/0.15 um, tt) and keeps every coupling that could move the transients
# that write the sleep states.
#
# The extresist-off netlist is written before extresist runs. Written after it in the same session,
# Magic 8.3.629 gives the off netlist's areas and perimeters a 'u' suffix at twice their value
# (as=0.3328u for 0.1664 square um on sky130_fd_sc_hd__dlclkp_1), which the kit's scale of 1 um turns
# into 3.3e-19 square um.

set SUB 0

source [file join [file dirname [info script]] load.tcl]

proc require_netlist {path cell} {
    if {![file isfile $path] || [file size $path] == 0} {
        error "Magic wrote no $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp -line "^\\.subckt ${cell}( |\$)" $text]} {
        error "$path holds no subcircuit $cell"
    }
}

# lines of NET LAYER X0 Y0 X1 Y1 in the .mag file's units, after a comment line
proc label_nets {path} {
    if {![file isfile $path]} {
        error "$path is missing"
    }
    set channel [open $path r]
    set lines [split [read $channel] "\n"]
    close $channel

    snap internal
    foreach line $lines {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[llength $line] != 6 || ![string is integer -strict [lindex $line 2]]} {
            error "$path: cannot read '$line'"
        }
        lassign $line net layer x0 y0 x1 y1
        box values $x0 $y0 $x1 $y1
        label $net c $layer
    }
    select clear
}

proc extract_cell {cell mag nets out} {
    load_cell $cell $mag

    # the flattened copy takes the cell's name in memory only; nothing is saved
    set flat ${cell}_pex_flat
    flatten $flat
    load $flat
    cellname delete $cell
    cellname rename $flat $cell
    select top cell
    if {![has_paint]} {
        error "the flattened copy of $cell has no paint"
    }
    if {$nets ne ""} {
        label_nets $nets
    }

    set ext [file normalize [file join $out ext $cell]]
    set off [file normalize [file join $out $cell.off.spice]]
    set on [file normalize [file join $out $cell.on.spice]]
    file delete -force $ext
    file mkdir $ext
    extract path $ext
    extract all

    ext2spice lvs
    ext2spice cthresh 0.01
    ext2spice extresist off
    ext2spice -d -p $ext -o $off
    require_netlist $off $cell

    # ext2sim and extresist write and read their files in the working folder
    set home [pwd]
    cd $ext
    set failed [catch {
        ext2sim labels on
        ext2sim
        extresist tolerance 10
        extresist
        ext2spice extresist on
        ext2spice -d -o $on
    } message]
    cd $home
    if {$failed} {
        error $message
    }
    require_netlist $on $cell
}

proc main {} {
    global env

    if {![info exists env(CELL)] || $env(CELL) eq ""} {
        error "CELL is not set"
    }
    set cell $env(CELL)
    set mag build/mag/$cell.mag
    set out build/pex
    set nets ""
    if {[info exists env(PEX_MAG)] && $env(PEX_MAG) ne ""} { set mag $env(PEX_MAG) }
    if {[info exists env(PEX_OUT)] && $env(PEX_OUT) ne ""} { set out $env(PEX_OUT) }
    if {[info exists env(PEX_NETS)] && $env(PEX_NETS) ne ""} { set nets $env(PEX_NETS) }

    drc off
    file mkdir $out
    # stale netlists must not survive a failed run
    set netlists [list [file join $out $cell.off.spice] [file join $out $cell.on.spice]]
    file delete -force {*}$netlists
    if {[catch {extract_cell $cell $mag $nets $out} message]} {
        catch {file delete -force {*}$netlists}
        error "$cell: $message"
    }
    puts "pex: $cell: wrote [join $netlists { and }]"
}

# Magic goes on reading commands after an uncaught error and then exits 0, so
# every error is caught here and turned into an exit status.
if {[catch main message]} {
    puts stderr "pex: $message"
    exit 1
}
exit 0
