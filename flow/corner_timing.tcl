# ROUTED DESIGN, ONE CORNER
read_db $::env(ROUTED_DB)
foreach library $::env(CORNER_LIBS) {
  read_liberty $library
}
read_spef $::env(ROUTED_SPEF)
read_sdc $::env(SIGN_OFF_SDC)
set_propagated_clock [all_clocks]

# REPORTS
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
check_setup -verbose
report_parasitic_annotation -report_unannotated

set report [open $::env(SLACK_REPORT) w]
puts $report "corner $::env(CORNER_NAME)"
puts $report "endpoints [llength [sta::endpoints]]"
puts $report "setup_slack_ns [sta::format_time [sta::worst_slack_cmd max] 4]"
puts $report "hold_slack_ns [sta::format_time [sta::worst_slack_cmd min] 4]"
close $report
