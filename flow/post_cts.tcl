# Timing repair on the built tree (SKIP_CTS_REPAIR_TIMING = 1): the SDC is read again with propagated clocks
set ::clock_tree_built 1
source $::env(PP_SEQ_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
