# corners.tcl: ORFS hook after the final report (POST_FINAL_REPORT_TCL), the routed block with
# its extracted parasitics loaded. Writes $REPORTS_DIR/6_sqc_corners.rpt: worst setup and hold
# slack at each corner of CORNERS on its own, then cells and area, one "key value" a line,
# and the worst paths at each corner after them.
set rpt $::env(REPORTS_DIR)/6_sqc_corners.rpt
set out [open $rpt w]
foreach corner $::env(CORNERS) {
  foreach {mm key} {max setup min hold} {
    set path [lindex [find_timing_paths -corner $corner -path_delay $mm \
                 -group_path_count 1 -sort_by_slack] 0]
    if { $path == "" } { error "corners.tcl: no $key path at corner $corner" }
    puts $out [format "%s_slack_ns %s %.4f" $key $corner [sta::time_sta_ui [$path slack]]]
  }
}

# Cells: every instance but fill, decap and tap cells (physical only); area: theirs.
set n 0
set area 0.0
set nphys 0
set block [ord::get_db_block]
foreach inst [$block getInsts] {
  set m [$inst getMaster]
  if { [regexp {__(fill|decap|tapvpwrvgnd)_} [$m getName]] } { incr nphys; continue }
  incr n
  set area [expr {$area + [ord::dbu_to_microns [$m getWidth]] * [ord::dbu_to_microns [$m getHeight]]}]
}
set core [$block getCoreArea]
set core_area [expr {[ord::dbu_to_microns [$core dx]] * [ord::dbu_to_microns [$core dy]]}]
puts $out "cells $n"
puts $out "physical_cells $nphys"
puts $out [format "cell_area_um2 %.1f" $area]
puts $out [format "core_area_um2 %.1f" $core_area]
puts $out "end"
close $out

foreach corner $::env(CORNERS) {
  report_checks -corner $corner -path_delay max -format full_clock_expanded \
    -fields {slew cap fanout} >> $rpt
  report_checks -corner $corner -path_delay min -format full_clock_expanded \
    -fields {slew cap fanout} >> $rpt
}
