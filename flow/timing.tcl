# Slack of the routed search at one corner, with that corner's Liberty alone loaded
read_db $::env(FINAL_ODB)
foreach lib $::env(CORNER_LIBS) {
  read_liberty $lib
}
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FINAL_SPEF)

set corner $::env(CORNER_NAME)
report_checks -path_delay max -format full_clock_expanded -digits 3 > $::env(REPORT_DIR)/setup_$corner.rpt
report_checks -path_delay min -format full_clock_expanded -digits 3 > $::env(REPORT_DIR)/hold_$corner.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $::env(REPORT_DIR)/electrical_$corner.rpt

# an unconstrained design would give no slack at all
if {[llength [all_registers]] == 0} {
  error "no registers found"
}
puts "setup_slack_${corner}_ns = [sta::format_time [sta::worst_slack_cmd max] 3]"
puts "hold_slack_${corner}_ns = [sta::format_time [sta::worst_slack_cmd min] 3]"

# electrical violators against the corner's Liberty limits
puts "slew_violators_${corner} = [sta::max_slew_violation_count]"
puts "capacitance_violators_${corner} = [sta::max_capacitance_violation_count]"
puts "fanout_violators_${corner} = [sta::max_fanout_violation_count]"
