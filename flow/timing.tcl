# Routed timing at one corner

set results $::env(LEABIT_RESULTS)
set reports $::env(LEABIT_REPORTS)
set corner $::env(LEABIT_CORNER)
set liberty $::env(LEABIT_LIBERTY)

# Load the routed design with this corner's cells and the routed parasitics
read_liberty $liberty
read_db $results/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(LEABIT_SDC)
read_spef $results/6_final.spef

# Derate every cell and wire by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Report the worst path of each group
report_checks -path_delay max -group_path_count 1 -digits 4 -format full_clock_expanded > $reports/setup_$corner.rpt
report_checks -path_delay min -group_path_count 1 -digits 4 -format full_clock_expanded > $reports/hold_$corner.rpt
