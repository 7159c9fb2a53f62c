# placed boxes of the library's cells in a database, one line each:
# INSTANCE MASTER X0 Y0 X1 Y1 in um
read_db $::env(BLOCK_ODB)

set out [open $::env(BLOCK_CELLS) w]
set count 0
foreach inst [[ord::get_db_block] getInsts] {
    set master [[$inst getMaster] getName]
    if {![string match ifk_ll__* $master]} continue
    set box [$inst getBBox]
    set corners {}
    foreach dbu [list [$box xMin] [$box yMin] [$box xMax] [$box yMax]] {
        lappend corners [format %.3f [ord::dbu_to_microns $dbu]]
    }
    puts $out "[$inst getName] $master $corners"
    incr count
}
close $out

if {$count == 0} {
    puts stderr "cell_boxes: no ifk_ll cell in $::env(BLOCK_ODB)"
    exit 1
}
