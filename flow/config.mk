export DESIGN_NAME = controller
export DESIGN_NICKNAME = controller
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(CONTROLLER_HOME)/rtl/controller.sv
export SDC_FILE = $(CONTROLLER_HOME)/flow/controller.sdc

# the access module goes on the periphery rail at transistor level, so it keeps its name
export SYNTH_HIERARCHICAL = 1
export SYNTH_KEEP_MODULES = controller_access

STDCELL_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES = $(SLOW_LIB_FILES)
export HOLD_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# the tree starts behind the access clock's buffer on the periphery rail, because every
# buffer ahead of the gate would switch through sleep and every one on vdd would leak
# through it; the liberty's fanout limit of 8 binds the tree too
export CTS_ARGS = -clk_nets access_clk -sink_clustering_enable -repair_clock_nets \
                  -sink_clustering_size 8 -distance_between_buffers 100

export PRE_GLOBAL_PLACE_TCL = $(CONTROLLER_HOME)/flow/place.tcl

export MAKE_TRACKS = $(CONTROLLER_HOME)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(CONTROLLER_HOME)/flow/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
