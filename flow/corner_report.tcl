# SLACK AT EACH CORNER
# The flow's own report gives only the worst slack over both corners.
set filename $::env(REPORTS_DIR)/6_finish_corners.rpt
close [open $filename w]
foreach corner $::env(CORNERS) {
  foreach side {max min} {
    report_puts "\n=========================================================================="
    report_puts "finish report_checks -path_delay $side -corner $corner -format slack_only"
    report_puts "--------------------------------------------------------------------------"
    report_checks -path_delay $side -corner $corner -format slack_only -digits 4 >> $filename
  }
}
