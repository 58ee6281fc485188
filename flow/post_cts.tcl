# PORT DELAYS FROM THE BUILT TREE
set ::clock_tree_built 1
source $::env(DAC_LOGIC_SDC)

# The SDC sets the output loads again, which are timed wrongly until the parasitics are estimated once more.
estimate_parasitics -placement

# TIMING REPAIR
repair_timing_helper
detailed_placement
check_placement -verbose
