# worst setup and hold path at each corner, after the flow's final report
set corner_report $::env(REPORTS_DIR)/6_corners.rpt
close [open $corner_report w]

# clock gate enables
# An empty list would make report_checks -to fall back to every endpoint,
# so a netlist without its gates stops here.
set gate_pins [get_pins -of_objects [get_cells -filter "ref_name == sg13g2_lgcp_1" *] -filter "name == GATE"]
if {[llength $gate_pins] == 0} {
  error "no sg13g2_lgcp_1 GATE pin in the routed netlist"
}

foreach corner $::env(CORNERS) {
  foreach {check delay to} [list setup max {} hold min {} gate_setup max $gate_pins gate_hold min $gate_pins] {
    set handle [open $corner_report a]
    puts $handle "corner $corner $check"
    close $handle
    set endpoints [expr {[llength $to] ? [list -to $to] : {}}]
    report_checks -path_delay $delay -scenes $corner -digits 3 {*}$endpoints \
      -format full_clock_expanded >> $corner_report
  }
}
