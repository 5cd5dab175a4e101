# ----------------------------------------------------------------------------
# timing.tcl   routed slack of the SAR control at one corner
# ----------------------------------------------------------------------------
# One Liberty corner per session, because a generated clock's latency mixes
# the corners of a session that loads several.

set results $::env(FLOW_RESULTS)

read_db      $results/6_final.odb
read_liberty $::env(CORNER_LIB)
read_sdc     $results/6_final.sdc
read_spef    $results/6_final.spef

# constraints as read
report_clock_properties
check_setup -verbose

# worst paths
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded

# figures
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3

# check_setup prints this count only when it is not zero, so it is counted
# from the list behind check_setup: each entry holds its message and then
# one item an endpoint.
set unconstrained 0
foreach error [sta::check_timing_cmd 0 0 0 0 1 0 0] {
  incr unconstrained [expr {[llength $error] - 1}]
}
puts "unconstrained_endpoints $unconstrained"
