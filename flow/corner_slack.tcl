# ------------------------------------------------------------------------------
# corner_slack.tcl   Worst setup and hold slack of each corner
# ------------------------------------------------------------------------------

set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  foreach {check side} {setup max hold min} {
    set slack [sta::format_time [sta::worst_slack_scene $scene $side] 4]
    puts $report [format "%-6s %-6s %s" $corner $check $slack]
  }
}
close $report
