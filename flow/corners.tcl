# ==============================================================================
# corners.tcl  worst setup and hold path at each corner
# ==============================================================================

# The stock report gives the worst path over both corners only
set report $::env(REPORTS_DIR)/6_corners.rpt
file delete -force $report
foreach corner $::env(CORNERS) {
    foreach {check delay} {setup max hold min} {
        set fileId [open $report a]
        puts $fileId "\n==========================================================================="
        puts $fileId "finish $check $corner"
        puts $fileId "---------------------------------------------------------------------------"
        close $fileId
        report_checks -corner $corner -path_delay $delay -format full_clock_expanded \
            -fields {slew cap input net fanout} -digits 3 >> $report
    }
}
