# ----------------------------------------------------------------------------
# power.tcl   logic power at typical from the routed netlist
# ----------------------------------------------------------------------------

set results $::env(FLOW_RESULTS)

read_db      $results/6_final.odb
read_liberty $::env(TYPICAL_LIB)
read_sdc     $results/6_final.sdc
read_spef    $results/6_final.spef

# activity of every pin from the gate-level run
read_vcd -scope activity/dut $::env(ACTIVITY_VCD)

set report $::env(POWER_REPORT)
report_activity_annotation >  $report
report_power -digits 4     >> $report
