# OpenROAD-flow-scripts design of the control logic (benches/flow.sh runs it)
flow_dir := $(dir $(DESIGN_CONFIG))
lib_dir := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = jasecho_ctrl
export DESIGN_NICKNAME = jasecho_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(flow_dir)../jasecho_ctrl.sv
export SDC_FILE = $(flow_dir)jasecho_ctrl.sdc

# Left alone, ABC would take the reset period for its delay target. It maps only the select decode.
export ABC_CLOCK_PERIOD_IN_PS = 2000

# slow and fast corners, the kit's nearest to the supply's 1.62 V hot and 1.98 V cold
export CORNERS = slow fast
export SLOW_LIB_FILES = $(lib_dir)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(lib_dir)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export DIE_AREA = 0 0 50 50
export CORE_AREA = 5 5 45 45

# The switch drivers and the PGA's delay chain (lead_delay) are sized by hand and stay as drawn in the RTL, and
# no port buffer comes between a driver pair and its switch.
export PRE_FLOORPLAN_TCL = $(flow_dir)keep_cells.tcl
export DONT_BUFFER_PORTS = 1

# No clock tree (pre_cts.tcl), so timing repair runs once the constraints are back.
export JASECHO_SDC = $(SDC_FILE)
export PRE_CTS_TCL = $(flow_dir)pre_cts.tcl
export POST_CTS_TCL = $(flow_dir)post_cts.tcl
export SKIP_CTS_REPAIR_TIMING = 1
export POST_GLOBAL_ROUTE_TCL = $(flow_dir)read_sdc.tcl
