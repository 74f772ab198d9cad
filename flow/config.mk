# kotsar_ctrl through the stock flow for ihp-sg13g2
FLOW_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))

export DESIGN_NAME     = kotsar_ctrl
export DESIGN_NICKNAME = kotsar_ctrl
export PLATFORM        = ihp-sg13g2
export VERILOG_FILES   = $(FLOW_DIR)/../rtl/kotsar_ctrl.sv
export SDC_FILE        = $(FLOW_DIR)/constraint.sdc

# timing corners
# Both extremes are loaded, because the flow repairs only the corners it
# knows and we sign off the worse of the two.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.6

# The platform's tracks miss the cell grid, so Metal1 to Metal5 get the
# cells' own pitches and the global router a flat 0.3 adjustment.
export MAKE_TRACKS              = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL            =
export ROUTING_LAYER_ADJUSTMENT = 0.3

# clock tree
# The kit's Liberty limits a fanout to 8, the tree's leaves included.
# By default CTS balances the flops behind the clock gates against those on
# clk with delay buffers and adds dummy loads, all on the free-running clock.
# We build one unbalanced tree instead, which takes about a fifth less power
# at typical, and leave the skew to hold repair. Its buffers are
# sg13g2_buf_1, which take 0.2 uW less than sg13g2_buf_2 at typical.
# flow/cts.tcl keeps the tree off the gated nets that a gate can drive alone.
export CTS_ARGS = -sink_clustering_enable -sink_clustering_size 8 \
                  -distance_between_buffers 100 -buf_list sg13g2_buf_1 \
                  -no_insertion_delay -dont_use_dummy_load -repair_clock_nets
export PRE_CTS_TCL = $(FLOW_DIR)/cts.tcl

# Decap cells break rule M1.b next to other cells, so fill only.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# per-corner worst paths for the flow bench
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corners.tcl
