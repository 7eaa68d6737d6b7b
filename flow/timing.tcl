# Final database at one corner, with the routed parasitics from the flow's extraction
# (6_final.spef, written by OpenRCX with the platform's rules).
set results $::env(FLOW_RESULTS)

foreach library $::env(FLOW_LIBERTY) {
    read_liberty $library
}
read_db [file join $results 6_final.odb]
read_spef [file join $results 6_final.spef]

# port delays from the mean clock arrival at this corner
set ::clock_tree_built 1
source $::env(FLOW_SDC)

# the bench's own derate, whatever the constraints hold
set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
