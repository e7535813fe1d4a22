# Constraints back and timing repair after the tree step (POST_CTS_TCL)
read_sdc $::env(JASECHO_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
