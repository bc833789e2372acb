read_db $::env(TIMING_ODB)
foreach lib $::env(TIMING_LIBS) {
  read_liberty $lib
}
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]

# parasitics of the routed nets
# The kit has one set of extraction rules, so R and C are scaled to the corner.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
set scale $::env(TIMING_RC_SCALE)
adjust_rc -res_factor $scale -cc_factor $scale -gndc_factor $scale
write_spef $::env(TIMING_SPEF)
read_spef $::env(TIMING_SPEF)

report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded

# The fanout limit is looked up before the count, because this OpenSTA
# crashes in its fanout count otherwise.
sta::max_fanout_check_limit
report_check_types -max_slew -max_capacitance -max_fanout -violators

# figures
puts "corner = $::env(TIMING_CORNER)"
puts [format "setup_ns = %.4f" [expr {[sta::worst_slack_cmd max] * 1e9}]]
puts [format "hold_ns = %.4f" [expr {[sta::worst_slack_cmd min] * 1e9}]]
puts "setup_endpoints_failing = [sta::endpoint_violation_count max]"
puts "hold_endpoints_failing = [sta::endpoint_violation_count min]"
puts "slew_violations = [sta::max_slew_violation_count]"
puts "cap_violations = [sta::max_capacitance_violation_count]"
puts "fanout_violations = [sta::max_fanout_violation_count]"
