# Routed armos_seq at one corner: worst slacks and antenna count

set results $::env(FLOW_RESULTS)
set corner $::env(FLOW_CORNER)

read_db $results/6_final.odb
read_liberty $::env(FLOW_LIBERTY)
read_sdc $::env(FLOW_SDC)

# parasitics with the kit's RC rules for this corner
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RCX_RULES)
write_spef $results/6_final_${corner}.spef
read_spef $results/6_final_${corner}.spef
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
