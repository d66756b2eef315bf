# ------------------------------------------------------------------------------
# config.mk   OpenROAD flow settings of the sequencer
# ------------------------------------------------------------------------------

SEQ_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
SEQ_ROOT     := $(abspath $(SEQ_FLOW_DIR)/../..)

export DESIGN_NAME     = seq
export DESIGN_NICKNAME = seq
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(SEQ_ROOT)/rtl/seq.sv
export SDC_FILE           = $(SEQ_FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The SDC is read again after the tree is built, when SDC_FILE is no longer set.
export SEQ_SDC_FILE = $(SDC_FILE)

# ------------------------------------------------------------------------------
# Corners and repair
# ------------------------------------------------------------------------------

export CORNERS                = slow fast
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(SEQ_FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.05

# The kit's clock-gate cells, which the RTL instantiates, are on the platform's
# list of cells not to use. The override keeps the platform's later append out.
override export DONT_USE_CELLS = sg13g2_sighold sg13g2_dfrbp_2

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

export CORE_UTILIZATION = 40
export MAKE_TRACKS      = $(SEQ_FLOW_DIR)/make_tracks.tcl

# The input pins are not buffered, because a request would lose about a
# tenth of a nanosecond to a buffer at the pin at the slow corner.
export BUFFER_PORTS_ARGS = -outputs

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------

# The Liberty fanout limit of 8 applies to the tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Only CLK gets a tree, and each clock gate drives its own register group
# directly. A tree behind a gate would clock the group later, while the gate's
# enable, launched by those registers, is due at the gate.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
  -distance_between_buffers $(CTS_BUF_DISTANCE) -sink_clustering_size $(CTS_CLUSTER_SIZE) \
  -clk_nets CLK

# ------------------------------------------------------------------------------
# Routing and fill
# ------------------------------------------------------------------------------

export FASTROUTE_TCL        = $(SEQ_FLOW_DIR)/fastroute.tcl
export PRE_DETAIL_ROUTE_TCL = $(SEQ_FLOW_DIR)/pre_detail_route.tcl

# The kit's decap cells are left out of the fill. The fill is placed ahead of
# detailed routing, so that the router sees it.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
