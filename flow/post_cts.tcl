#------------------------------------------------------------------------------
# post_cts.tcl    Timing repair of sar_ctrl after the clock tree
#------------------------------------------------------------------------------
# The SDC is read again so that its port delays take their reference pin from
# the built tree. SDC_FILE is no longer set at this stage.
set ::clock_tree_built 1
source $::env(SAR_CTRL_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
