# Worst slack at each corner

set report_file $::env(REPORTS_DIR)/6_finish_corners.rpt
set report [open $report_file w]
close $report

# write each corner's setup and hold table
foreach corner $::env(CORNERS) {
  foreach {check path_delay} {setup max hold min} {
    set report [open $report_file a]
    puts $report "corner $corner $check"
    close $report
    report_checks -scenes $corner -path_delay $path_delay -format slack_only -digits 3 \
      >> $report_file
  }
}
