# ---------------------------------------------------------------------------
# corner_slack.tcl    worst slack of each flow corner, final report
# ---------------------------------------------------------------------------
# Sourced by the flow's final report after the routed parasitics are read.
# The stock report gives one worst slack over both corners, so each corner's
# own setup and hold slack is written here.

set path [file join $::env(REPORTS_DIR) 6_corner_slack.rpt]
set channel [open $path w]
foreach corner $::env(CORNERS) {
    puts $channel "$corner setup [worst_slack -corner $corner -max]"
    puts $channel "$corner hold [worst_slack -corner $corner -min]"
}
close $channel
