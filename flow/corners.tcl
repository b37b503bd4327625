# WORST PATHS AT EACH CORNER
set corners_report [file join $::env(REPORTS_DIR) 6_corners.rpt]
close [open $corners_report w]

foreach corner $::env(CORNERS) {
    foreach {check path_delay} {setup max hold min} {
        set channel [open $corners_report a]
        puts $channel "==== $corner $check"
        close $channel
        report_checks -corner $corner -path_delay $path_delay -format full_clock_expanded -digits 4 >> $corners_report
    }
}
