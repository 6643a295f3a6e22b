# Worst slack of each corner on its own, beside the flow's worst over all corners. A corner
# without a timed path gets "none", which benches/flow.py refuses.
set stream [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set worst [lindex [find_timing_paths -path_delay $delay -scenes $corner -sort_by_slack] 0]
    if { $worst == "" } {
      puts $stream "$corner $check none"
    } else {
      puts $stream "$corner $check [sta::format_time [$worst slack] 4]"
    }
  }
}
close $stream
