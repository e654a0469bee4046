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

# ALIGN's ref4 sample (flow/ebsc_ctrl.sdc: ref4's pin to ph1's D against div's latency at ph1), at each corner
# and both sides, into reports/.../6_align.rpt for the record (flow/flow_report.py does not read it: the two
# checks count in the worst setup and hold slacks above).
set arpt $::env(REPORTS_DIR)/6_align.rpt
set fh [open $arpt w]
puts $fh "# ebsc_ctrl: ref4 pin to ph1/D against div's clock latency at ph1, written by flow/corner_report.tcl"
close $fh
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    set fh [open $arpt a]
    puts $fh "\n== corner $corner $delay"
    close $fh
    report_checks -path_delay $delay -scenes $corner -from [get_ports ref4] -to [get_pins {ph1$*/D}] \
      -format full_clock_expanded -digits 4 >> $arpt
  }
}
puts "corner_report: wrote $arpt"
