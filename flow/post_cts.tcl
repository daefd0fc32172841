# ---------------------------------------------------------------------------
# post_cts.tcl : timing repair once the clock tree is built
# ---------------------------------------------------------------------------
# The SDC is read again with the tree built, so that its clocks are
# propagated before repair. SDC_FILE is unset at this step.
set ::clock_tree_built 1
source $::env(TOBKICK_SDC)
repair_timing_helper
detailed_placement
