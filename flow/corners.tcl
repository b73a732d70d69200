# worst slack of each corner, which the stock report gives only merged
set report [open $::env(REPORTS_DIR)/6_corners.rpt w]
foreach corner $::env(CORNERS) {
  foreach {check min_max} {setup max hold min} {
    set path [lindex [find_timing_paths -path_delay $min_max -corner $corner -sort_by_slack] 0]
    puts $report "$corner $check [get_property $path slack]"
  }
}
close $report
