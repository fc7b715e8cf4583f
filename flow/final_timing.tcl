# ------------------------------------------------------------------------------
# final_timing.tcl    Endpoint slacks of the routed search by corner
# ------------------------------------------------------------------------------

foreach corner $::env(CORNERS) {
    foreach delay {max min} {
        set report $::env(REPORTS_DIR)/6_endpoints_${corner}_${delay}.rpt
        report_checks -corner $corner -path_delay $delay -format end -digits 4 \
            -group_path_count 100000 -endpoint_path_count 1 > $report
    }
}
