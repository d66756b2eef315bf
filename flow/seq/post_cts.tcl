# ------------------------------------------------------------------------------
# post_cts.tcl   port budgets on the built tree, then repair
# ------------------------------------------------------------------------------

# The SDC counts port delays from the registers' mean clock arrival, which
# exists only once the tree is built, so it is read again here.
set ::clock_tree_built 1
read_sdc $::env(SEQ_SDC_FILE)

# Estimate again, so that the SDC's port loads reach the reduced nets.
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
