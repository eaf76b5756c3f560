# Timing repair against the built tree

# The SDC sets its port delays from the tree's mean clock arrival, which is
# only known now, so it is read again before repair.
set ::clock_tree_built 1
source $::env(FLOW_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
