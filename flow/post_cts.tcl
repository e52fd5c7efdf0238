# SDC_FILE is unset at this stage, so the constraints come in under a name of
# their own. Reading them again after the tree times every path with the
# propagated clock before repair.
set ::clock_tree_built 1
source $::env(TOMKEEP_SDC)

repair_timing_helper
detailed_placement
