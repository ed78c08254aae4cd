# ------------------------------------------------------------------------------
# post_cts.tcl : constraints again and repair once the trees exist
# ------------------------------------------------------------------------------

# The stock flow has unset SDC_FILE by this step, so the path comes in LOGIC_SDC.
set ::clock_tree_built 1
source $::env(LOGIC_SDC)

repair_timing_helper
detailed_placement
