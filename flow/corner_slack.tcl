# WORST SLACK AT EACH CORNER
# The flow's metrics hold the worst over both corners only, so each corner is written here,
# in ns, from the final session with the extracted parasitics.
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  foreach {check side} {setup -max hold -min} {
    set seconds [sta::time_ui_sta [sta::worst_slack $side -corner $corner]]
    puts $report [format "%s_slack %s %.4f ns" $check $corner [expr {$seconds * 1e9}]]
  }
}
close $report
