# POST_FINAL_REPORT_TCL of flow/config.mk: in the flow's final report step (routed, SPEF from OpenRCX read), the
# worst setup and hold path at each corner of CORNERS, one scene at a time, into reports/.../6_corners.rpt.
# flow/flow_report.py reads the "slack" line of each section; a section with no path has none and fails there.
set rpt $::env(REPORTS_DIR)/6_corners.rpt
set fh [open $rpt w]
puts $fh "# ebsc_ctrl: worst paths per corner, written by flow/corner_report.tcl in the flow's final report step"
close $fh
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set fh [open $rpt a]
    puts $fh "\n== corner $corner $check"
    close $fh
    report_checks -path_delay $delay -scenes $corner -format full_clock_expanded -digits 4 >> $rpt
  }
}
puts "corner_report: wrote $rpt"
