# Worst slack at each corner

set corner_report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
    puts $corner_report [format "%s setup worst slack %.4f" $corner [worst_slack -corner $corner -max]]
    puts $corner_report [format "%s hold worst slack %.4f" $corner [worst_slack -corner $corner -min]]
}
close $corner_report
