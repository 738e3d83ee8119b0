# ==========================================================================
# check_layout.tcl: Magic extraction and DRC of the drawn core
# ==========================================================================
# Run in build/layout after sqc_qvco_core.tcl: the extraction (devices and capacitance to
# substrate and between nets, no resistance) as two SPICE netlists, sqc_qvco_core_lvs.spice
# (devices only, by cell, for netgen) and sqc_qvco_core.spice (flat, with the wiring
# capacitance inside the device cells too), then
# full-rule DRC with a count of errors by rule.
load sqc_qvco_core
select top cell
extract all
ext2spice lvs
ext2spice -o sqc_qvco_core_lvs.spice
ext2spice cthresh 0
ext2spice hierarchy off
ext2spice -o sqc_qvco_core.spice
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
