# Worst slack at each Liberty corner, on the final report's parasitics
set corner_report [file join $::env(REPORTS_DIR) 6_corners.rpt]
close [open $corner_report w]

foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    set stream [open $corner_report a]
    puts $stream "corner $corner $delay"
    close $stream
    report_worst_slack -$delay -corner $corner -digits 3 >> $corner_report
  }
}
