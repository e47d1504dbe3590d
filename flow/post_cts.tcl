# Timing repair after the clock tree

# The port budgets are taken again against the built tree. SDC_FILE is unset
# by now, so the SDC comes under its own name, and the parasitics are
# estimated again because the loads were set after them.
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
