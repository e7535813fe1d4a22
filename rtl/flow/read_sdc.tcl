# Constraints back after global routing (POST_GLOBAL_ROUTE_TCL)
# The flow's reference SDC step redefines the clock from its period alone, which moves the
# reset fall from 100 to 500 ns for every later step. Reading the SDC again puts it back.
read_sdc $::env(JASECHO_SDC)
set_propagated_clock [all_clocks]
