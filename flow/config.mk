export DESIGN_NAME = hulvar_ctrl
export DESIGN_NICKNAME = hulvar_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(HULVAR_ROOT)/rtl/hulvar_ctrl.sv
export SDC_FILE = $(HULVAR_ROOT)/flow/hulvar_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.55
export MAKE_TRACKS = $(HULVAR_ROOT)/flow/make_tracks.tcl

# CLOCK TREE
# The port delays are set against the registers' mean clock arrival, which exists only once the tree
# is built, so the SDC is read again after the tree and the timing is repaired there.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(HULVAR_ROOT)/flow/post_cts.tcl
export HULVAR_SDC = $(SDC_FILE)
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
export FASTROUTE_TCL = $(HULVAR_ROOT)/flow/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# EN gates the clock ahead of the reference pin, where the flow's own report_checks -from never ends
export SKIP_REPORT_METRICS = 1
