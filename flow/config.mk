FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_ROOT := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = column_ctrl
export DESIGN_NICKNAME = column_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/column_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# SYNTHESIS
# Cells above the smallest drive are left out, clock buffers apart. The logic runs at 1 MHz, where no
# path needs them, and each leaks about twice as much as the smallest, while the logic's leakage sets
# the column's sleep current.
export ABC_AREA = 1
export DONT_USE_CELLS = sg13g2_a21o_2 sg13g2_a21oi_2 sg13g2_and2_2 sg13g2_and3_2 sg13g2_and4_2 \
  sg13g2_buf_4 sg13g2_buf_8 sg13g2_buf_16 sg13g2_dfrbpq_2 sg13g2_inv_2 sg13g2_inv_4 sg13g2_inv_8 \
  sg13g2_inv_16 sg13g2_mux2_2 sg13g2_nand2_2 sg13g2_nand2b_2 sg13g2_nor2_2 sg13g2_nor2b_2 \
  sg13g2_nor3_2 sg13g2_nor4_2 sg13g2_or2_2 sg13g2_or3_2 sg13g2_or4_2

# FLOORPLAN
# The core takes the synthesis area, about 2,130 um2, at a density of 0.58 in 16 rows of 126 sites.
# The grid has no ring, so the margins only hold the pins and the ends of the supply straps. Ports get
# no buffers, since timing closes without them and each would add leakage.
export DIE_AREA = 0 0 67.2 67.2
export CORE_AREA = 3.36 3.78 63.84 64.26
export PLACE_DENSITY = 0.65
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export PDN_TCL = $(FLOW_DIR)/pdn.tcl
export IO_CONSTRAINTS = $(FLOW_DIR)/io.tcl
export DONT_BUFFER_PORTS = 1

# CLOCK TREE
# Liberty's fanout limit of 8 holds on the clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The tree is built for clk alone. EVAL clocks only the sequencer's counter and the power-down latch
# and is data everywhere else, and the tree builder, following it through that logic, crashed at the
# unbuffered output ports. Without -no_insertion_delay the clk tree takes 13 buffers instead of 9,
# and it takes no dummy loads, which would only add leakage.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
  -distance_between_buffers $(CTS_BUF_DISTANCE) -sink_clustering_size $(CTS_CLUSTER_SIZE) \
  -no_insertion_delay -dont_use_dummy_load -clk_nets clk

# ROUTING
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Decap cells are left out of the fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# REPORTS
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corners.tcl
