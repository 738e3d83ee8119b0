# ==========================================================================
# check_layout.tcl: Magic extraction and DRC of a drawn cell
# ==========================================================================
# Run in build/layout after the cell's script (layout/CELL.tcl), with the cell named in $CELL
# (default sqc_qvco_core): the extraction (devices and capacitance to substrate and between
# nets, no resistance) as three SPICE netlists, CELL_lvs.spice (devices only, by cell, for
# netgen), CELL.spice (flat, with the capacitance inside the device cells too) and
# CELL_hier.spice (by cell: the top cell's capacitors are the wiring this project draws, the
# device cells' those of the kit's generators; layout/wiring_caps.py splits the two), then
# full-rule DRC with a count of errors by rule.
set cell [expr {[info exists ::env(CELL)] ? $::env(CELL) : "sqc_qvco_core"}]
load $cell
select top cell
extract all
ext2spice lvs
ext2spice -o ${cell}_lvs.spice
ext2spice cthresh 0
ext2spice hierarchy on
ext2spice -o ${cell}_hier.spice
ext2spice hierarchy off
ext2spice -o ${cell}.spice
drc euclidean on
drc style drc(full)
drc check
drc catchup
set n [drc list count total]
foreach {rule boxes} [drc listall why] {
    puts "drc: [llength $boxes] x $rule"
    foreach b [lrange $boxes 0 2] { puts "drc:   at [lmap v $b {format %.2f [expr {$v / 200.0}]}] um" }
}
puts "drc errors = $n"
quit -noprompt
