# WORST SLACK AT EACH CORNER
# The flow's own report gives one worst slack over all corners, so each corner is written out here.
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  foreach {check side} {setup -max hold -min} {
    puts $report [format "%s %s %.4f" $corner $check [sta::worst_slack $side -corner $corner]]
  }
}
close $report
