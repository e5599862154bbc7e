# Murdac routed logic with its constraints

# Load the routed design with one corner's cells
read_liberty $::env(MURDAC_LIB)
read_db $::env(MURDAC_RESULTS)/6_final.odb
read_spef $::env(MURDAC_RESULTS)/6_final.spef

# Read the constraints against the built tree
# The SDC sets loads after the SPEF, so the SPEF is read once more.
set ::clock_tree_built 1
read_sdc $::env(MURDAC_SDC)
read_spef $::env(MURDAC_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]
