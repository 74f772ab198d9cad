# worst setup and hold path at each corner, after the flow's final report
set corner_report $::env(REPORTS_DIR)/6_corners.rpt
close [open $corner_report w]

foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set handle [open $corner_report a]
    puts $handle "corner $corner $check"
    close $handle
    report_checks -path_delay $delay -scenes $corner -digits 3 \
      -format full_clock_expanded >> $corner_report
  }
}
