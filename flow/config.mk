WICA_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
KIT_LIB := $(or $(PDK_ROOT),/opt/pdk)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = wica_ctrl
export DESIGN_NICKNAME = wica_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(WICA_FLOW)/../rtl/wica_ctrl.sv
export SDC_FILE = $(WICA_FLOW)/wica_ctrl.sdc
export WICA_SDC = $(SDC_FILE)

export NUM_CORES = 2

# Large buffers cost more power at 120 MHz than any path here needs. The resizer also takes
# delay cells for buffers when it sizes up, and no path here needs a delay cell.
export DONT_USE_CELLS = sg13g2_buf_8 sg13g2_buf_16 sg13g2_inv_8 sg13g2_inv_16 \
    sg13g2_dlygate4sd1_1 sg13g2_dlygate4sd2_1 sg13g2_dlygate4sd3_1
export PRE_FLOORPLAN_TCL = $(WICA_FLOW)/pre_floorplan.tcl

# FLOORPLAN AND PLACEMENT
# The channel puts a kit buffer on every controller output, and its inputs come from the
# sequencer's own cells, so the controller's ports need no buffers of their own.
export DONT_BUFFER_PORTS = 1
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export GPL_TIMING_DRIVEN = 0
export GPL_ROUTABILITY_DRIVEN = 0

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# CLOCK TREE
# Only the free-running clock gets a tree, and it has two sinks (the core gate and sample), so
# post_cts.tcl keeps the tree's root buffer alone. Each clock gate drives its few sinks itself, so
# a gated clock adds no buffers that toggle and no latency beyond the gate. The port budgets
# follow the tree, so timing is repaired only after the SDC is read again with the tree built.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_BUF_LIST = sg13g2_buf_2
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -distance_between_buffers $(CTS_BUF_DISTANCE) \
    -sink_clustering_size $(CTS_CLUSTER_SIZE) -buf_list $(CTS_BUF_LIST) -dont_use_dummy_load -no_insertion_delay -clk_nets clk
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(WICA_FLOW)/post_cts.tcl

# ROUTING
export MAKE_TRACKS = $(WICA_FLOW)/tracks.tcl
export FASTROUTE_TCL = $(WICA_FLOW)/fastroute.tcl
