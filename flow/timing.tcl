# Routed trim search at one corner
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
set results $::env(FLOW_RESULTS)

# Load the routed block with one corner's cells
read_lef $platform/lef/sg13g2_tech.lef
read_lef $platform/lef/sg13g2_stdcell.lef
read_liberty $::env(FLOW_LIBERTY)
read_db $results/6_final.odb

# Constrain with the derated SDC on the built tree
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# Report what the figures rest on
report_parasitic_annotation -report_unannotated
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -digits 4 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -digits 4 -format full_clock_expanded

# Print the worst slacks
puts "timing: setup_slack_ns [format %.4f [worst_slack -max]]"
puts "timing: hold_slack_ns [format %.4f [worst_slack -min]]"
