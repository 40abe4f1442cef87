export DESIGN_NAME = cahrex_ctrl
export DESIGN_NICKNAME = cahrex_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/cahrex_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_ROOT)/flow/cahrex_ctrl.sdc

# timing at both ends of the kit's Liberty
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan
export DIE_AREA = 0 0 120 120
export CORE_AREA = 17.5 17.5 102.5 102.5
export PLACE_DENSITY = 0.55

# Liberty's fanout limit of 8 also binds the clock tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The clock tree is built from the smallest buffer only, to save power at 20 MHz, and only on the hold
# gate's clock. The registers on clk share the controller's own clock buffer, which must survive the
# flow's buffer removal. No delay buffers balance the gated clock against clk, so the hold repair pads
# the few short paths between them instead.
export CTS_BUF_LIST = sg13g2_buf_1
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -distance_between_buffers $(CTS_BUF_DISTANCE) \
  -sink_clustering_size $(CTS_CLUSTER_SIZE) -buf_list $(CTS_BUF_LIST) -no_insertion_delay -clk_nets hold_clk
export PRE_FLOORPLAN_TCL = $(PROJECT_ROOT)/flow/keep_clock_buffer.tcl

# The pump netlist ends every output in its own kit buffer, so the flow adds none at the ports.
export DONT_BUFFER_PORTS = 1

# The platform's tracks miss the cell grid, so they are laid on the cells' own pitches.
export MAKE_TRACKS = $(PROJECT_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# no decap cells among the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
