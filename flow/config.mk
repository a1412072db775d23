# phase_ctrl on ihp-sg13g2 through the stock flow

PHASE_CTRL_FLOW := $(realpath $(dir $(DESIGN_CONFIG)))
PHASE_CTRL_RTL := $(realpath $(PHASE_CTRL_FLOW)/../rtl)
STDCELL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = phase_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PHASE_CTRL_RTL)/phase_ctrl.sv
export VERILOG_INCLUDE_DIRS = $(PHASE_CTRL_RTL)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PHASE_CTRL_FLOW)/constraint.sdc

# Repair at both corners, with hold overfixed a little
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 20
export PLACE_DENSITY = 0.6

# Keep every clock buffer within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Put the tracks on the cells' grid and keep 30% of each layer spare in global routing,
# which shortens routing
export MAKE_TRACKS = $(PHASE_CTRL_FLOW)/tracks.tcl
export FASTROUTE_TCL = $(PHASE_CTRL_FLOW)/fastroute.tcl

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
