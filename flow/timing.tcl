# Routed armos_seq at one Liberty corner: worst slacks and antenna count

set results $::env(FLOW_RESULTS)
set corner $::env(FLOW_CORNER)

read_db $results/6_final.odb
read_liberty $::env(FLOW_LIBERTY)
read_sdc $::env(FLOW_SDC)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

check_setup -verbose

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded > $results/timing_${corner}_setup.rpt
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded > $results/timing_${corner}_hold.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "${corner}_setup_slack_ns = [format %.3f [worst_slack -max]]"
puts "${corner}_hold_slack_ns = [format %.3f [worst_slack -min]]"

if { $corner eq "slow" } {
  puts "antenna_violations = [check_antennas]"
}
