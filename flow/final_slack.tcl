# nyacol final slack report
# The stock flow runs this after its final report, on the routed design with its extracted parasitics.

set report_file $::env(REPORTS_DIR)/6_corner_slack.rpt
set report [open $report_file w]

# Report each corner's worst setup and hold slack
foreach corner $::env(CORNERS) {
  puts $report "setup_slack_${corner} = [format %.4f [worst_slack -max -corner $corner]]"
  puts $report "hold_slack_${corner} = [format %.4f [worst_slack -min -corner $corner]]"
}

# Count the endpoints that the timer sees
puts $report "endpoints = [sta::endpoint_count]"
close $report
puts "Wrote $report_file"
