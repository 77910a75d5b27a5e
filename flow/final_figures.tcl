# ORFS POST_FINAL_REPORT_TCL of ugari_ctrl: runs in the final report's OpenROAD run, on the routed
# and filled design with the RCX parasitics of the routed nets read (6_final.spef) and the
# clocks propagated. It writes $REPORTS_DIR/ugari_figures.rpt, which ugari_meas.flow reads:
# one line "NAME CORNER VALUE" for each Liberty corner's worst setup and hold slack (ns), and
# "NAME VALUE" for the antenna check of the routed nets, the cell count and the areas; then the
# worst path of each corner and check_setup, for the record.
set rpt $::env(REPORTS_DIR)/ugari_figures.rpt
set f [open $rpt w]
puts $f "# ugari_ctrl: figures of the routed design, written by flow/final_figures.tcl"
foreach corner $::env(CORNERS) {
  puts $f [format "setup_slack_ns %s %.4f" $corner [sta::worst_slack -corner $corner -max]]
  puts $f [format "hold_slack_ns %s %.4f" $corner [sta::worst_slack -corner $corner -min]]
}
set ant [check_antennas -report_file $::env(REPORTS_DIR)/ugari_antennas.log]
puts $f "antenna_violations $ant"

set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set die [$block getDieArea]
set core [$block getCoreArea]
puts $f [format "die_area_um2 %.3f" [expr {double([$die dx]) * [$die dy] / $dbu / $dbu}]]
puts $f [format "core_area_um2 %.3f" [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]]
puts $f [format "die_size_um %.3f %.3f" [expr {double([$die dx]) / $dbu}] [expr {double([$die dy]) / $dbu}]]
# logic cells: every instance but fill, tap and decap cells (physical only)
set n 0
set area 0.0
foreach inst [$block getInsts] {
  set m [$inst getMaster]
  if {[regexp {__(fill|tap|decap|fakediode)} [$m getName]]} { continue }
  incr n
  set area [expr {$area + double([$m getWidth]) * [$m getHeight] / $dbu / $dbu}]
}
puts $f "cells $n"
puts $f [format "cell_area_um2 %.3f" $area]
puts $f "# end of figures"
close $f

foreach corner $::env(CORNERS) {
  report_checks -path_delay max -corner $corner -format full_clock_expanded \
    > $::env(REPORTS_DIR)/ugari_setup_$corner.rpt
  report_checks -path_delay min -corner $corner -format full_clock_expanded \
    > $::env(REPORTS_DIR)/ugari_hold_$corner.rpt
}
check_setup -verbose > $::env(REPORTS_DIR)/ugari_check_setup.rpt
