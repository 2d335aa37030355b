# Worst slack at each corner

set corner_report $::env(REPORTS_DIR)/6_finish_corners.rpt
close [open $corner_report w]

proc corner_heading { file text } {
  set channel [open $file a]
  puts $channel "\n=========================================================================="
  puts $channel $text
  puts $channel "--------------------------------------------------------------------------"
  close $channel
}

# Write one table of group slacks for each corner and check
foreach corner $::env(CORNERS) {
  foreach {check path_delay} {setup max hold min} {
    corner_heading $corner_report "finish corner $corner $check"
    report_checks -path_delay $path_delay -scenes $corner -format slack_only -digits 4 >> $corner_report
  }
}
