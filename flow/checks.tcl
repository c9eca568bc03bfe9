# Routed design checks

read_db $::env(LEABIT_RESULTS)/6_final.odb
drt::check_drc -output_file $::env(LEABIT_REPORTS)/drc.rpt
check_antennas -report_file $::env(LEABIT_REPORTS)/antenna.rpt
