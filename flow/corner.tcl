# Slacks of the routed pesra_ctrl at one corner, for run.tcl

foreach library $::env(PESRA_LIBRARIES) {
    read_liberty $library
}
read_db $::env(PESRA_RESULTS)/6_final.odb
read_spef $::env(PESRA_RESULTS)/6_final.spef

set sta_recovery_removal_checks_enabled 1
set ::clock_tree_built 1
source $::env(PESRA_SDC_FILE)

# sign-off derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

if {![check_setup -verbose]} {
    puts "check_setup: FAILED"
    exit 1
}
puts "check_setup: clean"

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout} -digits 4
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout} -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
