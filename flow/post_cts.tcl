#-------------------------------------------------------------------------------
# post_cts.tcl  Timing repair on the built clock tree
#-------------------------------------------------------------------------------
# The SDC is read again with the tree in place, so that its clock is
# propagated, then setup and hold are repaired at both corners.
set ::clock_tree_built 1
source $::env(CTRL_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
