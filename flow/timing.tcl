# Timing and power of the routed logic at one Liberty corner
read_liberty $::env(TIMING_LIBERTY)
read_db $::env(TIMING_RESULTS)/6_final.odb

set ::clock_tree_built 1
read_sdc $::env(TIMING_SDC)
read_spef $::env(TIMING_RESULTS)/6_final.spef

# 5 % derate, early and late, on cells and nets
set_propagated_clock [all_clocks]
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# The clock toggles twice a cycle and every other input 0.1 times a cycle, with OpenSTA
# propagating that through the logic.
set_power_activity -input -activity 0.1 -duty 0.5

set report $::env(TIMING_REPORT)
check_setup -verbose > $report
report_worst_slack -max -digits 4 >> $report
report_worst_slack -min -digits 4 >> $report
report_power -digits 6 >> $report
report_checks -path_delay max -format full_clock_expanded -digits 4 >> $report
report_checks -path_delay min -format full_clock_expanded -digits 4 >> $report
