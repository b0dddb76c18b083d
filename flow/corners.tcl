set filename $::env(REPORTS_DIR)/6_corners.rpt
close [open $filename w]

proc corner_section { filename title } {
  set report [open $filename a]
  puts $report "\n=========================================================================="
  puts $report $title
  puts $report "--------------------------------------------------------------------------"
  close $report
}

# WORST SLACK
# The finish report gives only the worst over both corners.
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    corner_section $filename "$corner $check worst slack"
    set slack [sta::worst_slack -$delay -scene $corner]
    set report [open $filename a]
    puts $report [format "%.4f" $slack]
    close $report
  }
}

# WORST PATHS
# Each path group gives its own worst path, and the bench picks the lowest.
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    corner_section $filename "$corner $check worst path"
    report_checks -scenes $corner -path_delay $delay -format full_clock_expanded >> $filename
  }
}
