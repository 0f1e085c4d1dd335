# Worst slack at each Liberty corner, on the final report's parasitics
set stream [open [file join $::env(REPORTS_DIR) 6_corners.rpt] w]
puts $stream "time unit [sta::unit_scale_suffix time]"
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    puts $stream "$corner $check [format %.3f [sta::worst_slack -$delay -corner $corner]]"
  }
}
close $stream
