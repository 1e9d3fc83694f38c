set report [file join $::env(REPORTS_DIR) 6_corner_slack.rpt]
set handle [open $report w]
close $handle
foreach corner $::env(CORNERS) {
    set handle [open $report a]
    puts $handle "corner $corner"
    close $handle
    report_checks -path_delay min_max -scenes $corner -format full -digits 4 >> $report
}
