# Worst setup and hold slack at each corner, in seconds. The flow's own metrics give only the worst over all
# corners.
set stream [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  puts $stream "$corner setup [sta::worst_slack_scene $scene max]"
  puts $stream "$corner hold [sta::worst_slack_scene $scene min]"
}
close $stream
