# Worst slack at each corner
#
# Runs at the end of the flow's final report, on the routed design with its
# extracted parasitics and the SDC's derates, and writes the worst setup
# and hold slack of each corner for the flow bench, then each corner's
# worst paths for a reader.

set slack_report $::env(REPORTS_DIR)/6_corner_slack.rpt
set path_report $::env(REPORTS_DIR)/6_corner_paths.rpt

# Start both reports with the units
report_units > $slack_report
report_units > $path_report

# Write each corner's worst slack and paths
foreach corner $::env(CORNERS) {
  set report [open $slack_report a]
  puts $report "corner $corner"
  close $report
  report_worst_slack -max -corner $corner -digits 4 >> $slack_report
  report_worst_slack -min -corner $corner -digits 4 >> $slack_report
  foreach delay {max min} {
    set report [open $path_report a]
    puts $report "\ncorner $corner, path delay $delay"
    close $report
    report_checks -path_delay $delay -corner $corner -group_path_count 5 \
      -fields {slew cap fanout} -digits 3 >> $path_report
  }
}
