# WORST SLACK AT EACH CORNER
# The flow's own report gives one figure over both corners, so each corner's worst setup
# (max) and hold (min) slack of every path group is written on its own.
set corner_report $::env(REPORTS_DIR)/6_corner_slack.rpt
file delete $corner_report
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    set report [open $corner_report a]
    puts $report "corner $corner $delay"
    close $report
    report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4 >> $corner_report
  }
}
