# Hide the clock from the tree builder (PRE_CTS_TCL)
# The reset pin must reach the latches and every switch driver on one net, as drawn, so the
# tree builder gets no clock to buffer. post_cts.tcl reads the constraints back.
delete_clock [all_clocks]
