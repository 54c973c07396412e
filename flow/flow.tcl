# hooks of the stock flow, each stage sees only its own variable: the repair
# after clock tree synthesis and the corner report after the final report

if {[info exists ::env(POST_CTS_TCL)]} {
  # port budgets follow the tree, so the sdc is read again once it is built
  # and timing is repaired against it
  set ::clock_tree_built 1
  source $::env(FLOW_SDC)
  estimate_parasitics -placement
  repair_timing_helper
  detailed_placement
  check_placement -verbose
  report_worst_slack -max
  report_worst_slack -min
} else {
  # worst setup and hold slack of each corner on the routed, extracted design
  set path $::env(REPORTS_DIR)/6_corner_slack.rpt
  set report [open $path w]
  foreach corner $::env(CORNERS) {
    set scene [sta::find_scene $corner]
    puts $report "corner $corner"
    puts $report [format "setup %.4f" [expr {[sta::worst_slack_scene $scene max] * 1e9}]]
    puts $report [format "hold %.4f" [expr {[sta::worst_slack_scene $scene min] * 1e9}]]
    puts $report ""
  }
  close $report

  foreach corner $::env(CORNERS) {
    report_checks -scenes $corner -path_delay max -group_path_count 3 \
      -format full_clock_expanded >> $path
    report_checks -scenes $corner -path_delay min -group_path_count 3 \
      -format full_clock_expanded >> $path
  }
}
