# Final report hook: worst setup and hold slack of each corner, for the flow bench
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner [sta::scenes] {
  foreach {check side} {setup -max hold -min} {
    set slack [sta::worst_slack $side -scene $corner]
    # A corner without a constrained path reports an infinite slack, which must not pass as a figure.
    if {abs($slack) > 1e3} { error "no $check path at corner $corner" }
    puts $report "$corner $check [format %.4f $slack]"
  }
}
close $report

# Latest arrival at each analog output, for the constraints notes
set report [open $::env(REPORTS_DIR)/6_output_arrival.rpt w]
foreach corner [sta::scenes] {
  foreach port [get_ports {b[*] trk_req cmp_en boost}] {
    set end [find_timing_paths -to $port -path_delay max -corner $corner]
    set arrival [get_property [lindex [get_property $end points] end] arrival]
    puts $report "$corner [get_full_name $port] [format %.3f $arrival]"
  }
}
close $report
