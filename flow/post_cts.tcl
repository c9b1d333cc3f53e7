# ----------------------------------------------------------------------
# post_cts.tcl  port delays from the built tree, then timing repair
# ----------------------------------------------------------------------
# The SDC is read again once the tree exists, so that the port delays
# count from the registers' mean clock arrival at each corner.
set ::clock_tree_built 1
source $::env(RZ_SDC_FILE)

repair_timing_helper
detailed_placement
