# setup and hold slack of every endpoint, worst over the loaded corners
set report [open $::env(REPORTS_DIR)/6_endpoint_slack.rpt w]
puts $report "endpoint setup_ns hold_ns"

set named {}
foreach pin [sta::endpoints] {
  set name [get_full_name $pin]
  lappend named $name
  puts $report "$name [get_property $pin slack_max] [get_property $pin slack_min]"
}

# an output that the timer does not list as an endpoint is reported as unconstrained
foreach port [all_outputs] {
  set name [get_full_name $port]
  if { [lsearch -exact $named $name] < 0 } {
    puts $report "$name INF INF"
  }
}
close $report
