# Timing repair once the tree is built. The SDC is read again so that the port
# delays count from the clock's mean arrival at the registers.
set ::clock_tree_built 1
source $::env(CACREL_SDC)
repair_timing_helper
detailed_placement
