# Worst slack at each corner

# Write one line for each corner and check after the final extraction, because
# the flow's own metrics give only the worst over all corners.
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  puts $report "$corner setup [sta::worst_slack -corner $corner -max]"
  puts $report "$corner hold [sta::worst_slack -corner $corner -min]"
}
close $report
