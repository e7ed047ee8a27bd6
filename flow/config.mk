# OpenROAD-flow-scripts configuration of ttd_ctrl on ihp-sg13g2
export DESIGN_NAME     = ttd_ctrl
export DESIGN_NICKNAME = ttd_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(TTD_ROOT)/rtl/ttd_ctrl.sv
export SDC_FILE      = $(TTD_ROOT)/flow/ttd_ctrl.sdc

# timing corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.15
export SETUP_SLACK_MARGIN = 0.05

# The platform's power ring and TopMetal straps need a core about 60 um
# wide, far more than the few cells take.
export DIE_AREA  = 0 0 100 100
export CORE_AREA = 20 20 80 80
export PLACE_DENSITY    = 0.5
export MAKE_TRACKS      = $(TTD_ROOT)/flow/make_tracks.tcl

# clock tree, within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
export FASTROUTE_TCL = $(TTD_ROOT)/flow/fastroute.tcl
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2
