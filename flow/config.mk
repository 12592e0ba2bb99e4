# chola_seq through the stock OpenROAD-flow-scripts on sky130_fd_sc_hd (flow/run.sh drives it).
# FLOW_ROOT is this folder; run.sh passes it and puts the flow's work folder under build/flow.

export DESIGN_NAME     = chola_seq
export DESIGN_NICKNAME = chola_seq
export PLATFORM        = sky130hd

export VERILOG_FILES = $(FLOW_ROOT)/../rtl/chola_seq.sv
export SDC_FILE      = $(FLOW_ROOT)/chola_seq.sdc

# The stock flow repairs one corner unless given two: slow for setup, fast for hold. ss at 100 C and 1.60 V and
# ff at -40 C and 1.95 V are the kit's envelope of the chip's 1.62 to 1.98 V and 0 to 70 C.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# About 20 cells: a utilisation would give a core narrower than the stock grid's met4 and met5 pitch
# (27 um), so the die is fixed at 60 x 60 um with two straps each way.
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4

# Hold is repaired with 100 ps to spare at the fast corner (the flow's last slack sat within 25 ps of sign-off's).
export HOLD_SLACK_MARGIN = 0.1

# The port budgets count from the tree's mean arrival (flow/chola_seq.sdc), which exists only once the tree is
# built: the flow's own repair after CTS is skipped, and flow/post_cts.tcl re-reads the SDC and repairs. The
# cts stage unsets SDC_FILE, so the path goes under a name of its own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_ROOT)/post_cts.tcl
export CHOLA_SDC              = $(FLOW_ROOT)/chola_seq.sdc
