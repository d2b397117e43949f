# Worst paths of each check at each corner, on the extracted routing
set report $::env(REPORTS_DIR)/6_corner_checks.rpt
file delete -force $report
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    report_checks -path_delay $delay -scenes $corner -group_path_count 1 \
      -format full_clock_expanded -digits 4 >> $report
  }
}
