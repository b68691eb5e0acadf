# timing repair once the tree is built
# The SDC is read again with the tree in place and the clocks propagated, so that repair sees the
# latencies that the final timing sees. SDC_FILE is no longer set at this step.
set ::clock_tree_built 1
read_sdc $::env(TIDMIX_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
