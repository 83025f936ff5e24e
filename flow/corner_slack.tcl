# ==============================================================================
# corner_slack.tcl     worst slack of each corner, routed design
# ==============================================================================

# Runs at the end of the final report, with the extracted parasitics read.
set report [file join $::env(REPORTS_DIR) 6_corner_slack.rpt]
set out [open $report w]

foreach scene {slow fast} {
  foreach {check delay} {setup max hold min} {
    set paths [find_timing_paths -path_delay $delay -scenes $scene]
    if { [llength $paths] == 0 } {
      close $out
      error "no $check path at the $scene corner"
    }
    set slack [get_property [lindex $paths 0] slack]
    foreach path $paths {
      set slack [expr {min($slack, [get_property $path slack])}]
    }
    puts $out [format "%-6s %-5s %.4f" $check $scene $slack]
  }
}
close $out
