# ------------------------------------------------------------------------------
# flow/final_corners.tcl    corner slacks and design area after extraction
# ------------------------------------------------------------------------------
set report_file $::env(REPORTS_DIR)/6_finish_corners.rpt
set report [open $report_file w]
set unit [sta::unit_scale_abbrev_suffix time]

# Worst slack
foreach corner $::env(CORNERS) {
    set scene [sta::find_scene $corner]
    foreach side {max min} {
        set slack [sta::worst_slack_scene $scene $side]
        puts $report "worst slack $side $corner [sta::format_time $slack 2] $unit"
    }
}
close $report

# Worst paths
foreach corner $::env(CORNERS) {
    foreach side {max min} {
        report_checks -scenes $corner -path_delay $side -format full_clock_expanded >> $report_file
    }
}

# Design area
# The stock metrics report, which printed it to this log, is skipped.
report_design_area
