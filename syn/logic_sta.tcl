# One Liberty corner at a time, so no clock latency mixes two corners.
read_liberty $::env(LOGIC_LIBERTY)
read_verilog $::env(LOGIC_NETLIST)
link_design sar_logic
read_spef $::env(LOGIC_SPEF)

# The SDC carries the 5 % derate, early 0.95 and late 1.05.
set ::clock_tree_built 1
read_sdc $::env(LOGIC_SDC)
set sta_recovery_removal_checks_enabled 1
set sta_gated_clock_checks_enabled 1

# REPORTS
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -violators
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
