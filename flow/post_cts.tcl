# Murdac timing repair after the clock tree

# Read the constraints again against the built tree
# The flow has dropped SDC_FILE by this step, so the path comes as MURDAC_SDC.
set ::clock_tree_built 1
read_sdc $::env(MURDAC_SDC)

# Repair and legalise
estimate_parasitics -placement
repair_timing_helper
detailed_placement
