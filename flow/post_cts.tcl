# Timing repair once the clock tree is built

# Port delays follow the mean clock arrival at the registers, so the SDC is read again with the
# tree in place before hold and setup are repaired.
set ::clock_tree_built 1
source $::env(PESRA_SDC_FILE)

repair_timing_helper
detailed_placement
check_placement -verbose
