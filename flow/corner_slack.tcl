# Sequencer slack at each corner after routing

# Report the worst slack of every path group at each corner, after the flow has read the SPEF
set report $::env(REPORTS_DIR)/6_corner_slack.rpt
set out [open $report w]
close $out
foreach corner $::env(CORNERS) {
    foreach delay {max min} {
        set out [open $report a]
        puts $out "corner $corner path_delay $delay"
        close $out
        report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4 >> $report
    }
}
puts "Wrote the slack at each corner to $report"
