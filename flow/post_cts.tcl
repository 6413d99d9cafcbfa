# ==============================================================================
# post_cts.tcl    Timing repair after the clock tree
# ==============================================================================

# The tree is built, so the SDC is read again with propagated latencies
# before setup and hold repair.
set ::clock_tree_built 1
read_sdc $::env(SAR_LOGIC_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
