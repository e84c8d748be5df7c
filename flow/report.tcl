# Sequencer figures from the routed design

# Load both views, the routed design and its extracted wiring
define_corners slow fast
read_liberty -corner slow $::env(SEQUENCER_SLOW_LIB)
read_liberty -corner fast $::env(SEQUENCER_FAST_LIB)
read_db $::env(SEQUENCER_RESULTS)/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)
read_spef $::env(SEQUENCER_RESULTS)/6_final.spef

# Print the worst paths of each corner for the log
foreach corner {slow fast} {
  report_checks -corner $corner -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
  report_checks -corner $corner -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3
}
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Print the figures over both corners
# check_setup returns 1 when nothing is unclocked, unconstrained or looped.
puts "figure setup_slack_ns = [format %.4f [sta::worst_slack -max]]"
puts "figure hold_slack_ns = [format %.4f [sta::worst_slack -min]]"
puts "figure setup_violations = [sta::endpoint_violation_count max]"
puts "figure hold_violations = [sta::endpoint_violation_count min]"
puts "figure slew_violations = [sta::max_slew_violation_count]"
puts "figure capacitance_violations = [sta::max_capacitance_violation_count]"
puts "figure fanout_violations = [sta::max_fanout_violation_count]"
puts "figure antenna_violations = [check_antennas]"
puts "figure constraint_errors = [expr {[check_setup -verbose -unconstrained_endpoints] ? 0 : 1}]"
