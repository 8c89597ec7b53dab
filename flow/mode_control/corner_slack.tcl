# worst slack at each corner, in the final report's session after extraction
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
puts $report "corner setup_ns hold_ns"
foreach corner $::env(CORNERS) {
  set setup [sta::worst_slack -corner $corner -max]
  set hold [sta::worst_slack -corner $corner -min]
  puts $report [format "%s %.4f %.4f" $corner $setup $hold]
}
close $report
