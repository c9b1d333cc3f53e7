# ----------------------------------------------------------------------
# slack.tcl  worst setup and hold slack of each corner
# ----------------------------------------------------------------------
# Runs at the end of the final report, on the extracted parasitics.
set report [open $::env(REPORTS_DIR)/corner_slack.rpt w]
foreach corner $::env(CORNERS) {
    puts $report "$corner setup [sta::worst_slack -corner $corner -max]"
    puts $report "$corner hold  [sta::worst_slack -corner $corner -min]"
}
close $report
