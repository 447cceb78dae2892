# Final timing at one corner

read_db $::env(TULSYN_ODB)
read_liberty $::env(TULSYN_LIB)
read_sdc $::env(TULSYN_SDC)
read_spef $::env(TULSYN_SPEF)
set_propagated_clock [all_clocks]

# Report the worst paths, then the two figures
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
