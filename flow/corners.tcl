# Worst slack at each corner

# Write the worst setup and hold path of each corner beside the flow's final report,
# because its own metrics give only the worst over both corners.
set report [open [file join $::env(REPORTS_DIR) 6_corners.rpt] w]
puts $report "corner check slack_ns endpoint"
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set path [lindex [find_timing_paths -path_delay $delay -scenes $corner -sort_by_slack] 0]
    if { $path == "" } {
      puts $report "$corner $check none"
    } else {
      set endpoint [get_full_name [get_property $path endpoint]]
      puts $report [format "%s %s %.4f %s" $corner $check [get_property $path slack] $endpoint]
    }
  }
}
close $report
