# ------------------------------------------------------------------------------
# flow/unconstrained.tcl    endpoints without a constrained path after floorplan
# ------------------------------------------------------------------------------
set report_file $::env(REPORTS_DIR)/2_floorplan_unconstrained.rpt

# check_setup only prints to the log, and prints nothing when every endpoint
# is constrained, so its engine is called here and the count is written on a
# line of its own.
set errors [sta::check_timing_cmd 0 0 0 0 1 0 0]
set pins {}
foreach error $errors {
    lappend pins {*}[lrange $error 1 end]
}

set report [open $report_file w]
puts $report "unconstrained endpoints [llength $pins]"
foreach error $errors {
    puts $report [lindex $error 0]
}
foreach pin $pins {
    puts $report "  $pin"
}
close $report
puts "Unconstrained endpoints after floorplan: [llength $pins] (report $report_file)"
