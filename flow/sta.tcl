# Routed timing and power-down leakage at one corner
# Environment: GT_RESULTS (the flow's results folder), GT_TOP, GT_SDC, GT_LIB, GT_VDD.
set results $::env(GT_RESULTS)
set sta_recovery_removal_checks_enabled 1

# routed design
read_liberty $::env(GT_LIB)
read_verilog $results/6_final.v
link_design $::env(GT_TOP)
set clock_tree_built 1
read_sdc $::env(GT_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

puts "== clocks"
report_clock_properties

# slack
puts "== slack"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_tns -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "== setup paths"
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
puts "== hold paths"
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3
puts "== check_setup"
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks

# Power-down: PD high stops every clock ahead of the logic, so only leakage is left.
puts "== power-down leakage at $::env(GT_VDD) V"
set_case_analysis 1 [get_ports PD]
set_power_activity -global -activity 0.0 -duty 0.5
set_power_activity -input -activity 0.0 -duty 0.5
report_power -digits 4
