# Worst slack at each corner

# Write setup and hold slack of the routed design, one corner a line
set report [file join $::env(REPORTS_DIR) 6_corner_slack.rpt]
set out [open $report w]
foreach corner $::env(CORNERS) {
  set setup [format %.4f [sta::worst_slack -corner $corner -max]]
  set hold [format %.4f [sta::worst_slack -corner $corner -min]]
  puts $out "$corner setup $setup"
  puts $out "$corner hold $hold"
}
close $out
puts "Wrote $report"

# Keep the worst paths of each corner beside the figures
foreach corner $::env(CORNERS) {
  report_checks -corner $corner -path_delay max -format full_clock_expanded \
    > [file join $::env(REPORTS_DIR) 6_${corner}_setup.rpt]
  report_checks -corner $corner -path_delay min -format full_clock_expanded \
    > [file join $::env(REPORTS_DIR) 6_${corner}_hold.rpt]
}
