# WORST SLACK OF EACH PATH GROUP AT EACH CORNER
set report $::env(REPORTS_DIR)/6_corner_slack.rpt
file delete $report
foreach corner $::env(CORNERS) {
  foreach {check path_delay} {setup max hold min} {
    set stream [open $report a]
    puts $stream "corner $corner $check"
    close $stream
    report_checks -path_delay $path_delay -corner $corner -format slack_only -digits 3 >> $report
  }
}
