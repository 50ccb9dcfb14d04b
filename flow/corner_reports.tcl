# Worst path of every group at each corner, for scripts/flow_report.tcl

set report $::env(REPORTS_DIR)/6_finish_corners.rpt
file delete $report
foreach corner $::env(CORNERS) {
    report_checks -corner $corner -path_delay min_max -digits 3 >> $report
}
