# Worst slack at each Liberty corner

# Run after the final extraction, so the paths carry the routed parasitics and
# the SDC's derates. The flow's own report gives only the worst of both corners.
set report $::env(REPORTS_DIR)/6_corners.rpt
set channel [open $report w]
close $channel

foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set channel [open $report a]
    puts $channel "==== $check $corner"
    close $channel
    report_checks -scenes $corner -path_delay $delay -format slack_only -digits 4 >> $report
  }
}

# Keep the worst paths beside the figures
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set channel [open $report a]
    puts $channel "==== path $check $corner"
    close $channel
    report_checks -scenes $corner -path_delay $delay -digits 4 -format full_clock_expanded >> $report
  }
}
puts "wrote $report"
