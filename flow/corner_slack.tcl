# Worst slack at each corner
#
# Runs at the end of the flow's final report, on the routed design with its
# extracted parasitics and the SDC's derates, and writes the worst setup
# and hold slack of each corner for the flow bench, then each corner's
# worst paths for a reader.

set slack_report $::env(REPORTS_DIR)/6_corner_slack.rpt
set path_report $::env(REPORTS_DIR)/6_corner_paths.rpt

# Start both reports with the units
foreach report [list $slack_report $path_report] {
  sta::redirect_file_begin $report
  report_units
  sta::redirect_file_end
}

# Write each corner's slack by path group, then its worst paths
# report_worst_slack takes no corner here, so each corner's groups are
# reported apart: setup and recovery as max, hold and removal as min.
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    sta::redirect_file_append_begin $slack_report
    puts "corner $corner path delay $delay"
    report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4
    sta::redirect_file_end
    sta::redirect_file_append_begin $path_report
    puts "\ncorner $corner, path delay $delay"
    report_checks -path_delay $delay -scenes $corner -group_path_count 5 \
      -fields {slew cap fanout} -digits 3
    sta::redirect_file_end
  }
}
