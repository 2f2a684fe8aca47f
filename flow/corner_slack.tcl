# Worst setup, hold, recovery and removal slack at each corner, in seconds. The flow's own metrics give only the
# worst setup and hold over all corners.
set stream [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  puts $stream "$corner setup [sta::worst_slack_scene $scene max]"
  puts $stream "$corner hold [sta::worst_slack_scene $scene min]"

  # Recovery and removal are the checks on the registers' reset pins, in OpenSTA's asynchronous group. With no
  # such path we write 1e30, as worst_slack does for nothing timed.
  foreach {check delay} {recovery max removal min} {
    set slack 1e30
    foreach path_end [find_timing_paths -path_group asynchronous -path_delay $delay -scenes $scene] {
      if {[$path_end check_role] eq $check} {
        set slack [expr {min($slack, [$path_end slack])}]
      }
    }
    puts $stream "$corner $check $slack"
  }
}
close $stream
