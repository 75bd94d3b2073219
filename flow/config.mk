export DESIGN_NAME = sar_ctrl
export PLATFORM    = sky130hd

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
CELL_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# SOURCES
# The flow takes the SAR control alone; the converter's view around it is for simulation.
export VERILOG_FILES = $(FLOW_DIR)../rtl/clock_gate.sv $(FLOW_DIR)../rtl/sar_ctrl.sv
export SDC_FILE      = $(FLOW_DIR)sar_ctrl.sdc

# CORNERS
# Slow at 1.60 V and 100 C lies below the supply's 1.71 V and 85 C; fast at 1.95 V and -40 C
# lies beyond 1.89 V and -20 C, where hold is tightest.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(CELL_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(CELL_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# CELLS
# The flow's favourite hold buffer, dlygate4sd3_1, holds the kit's broken HVT PMOS bin (0.42 x 0.5
# um), whose model fails its parameter check at ss and leaks there in a larger deck.
export DONT_USE_CELLS = sky130_fd_sc_hd__dlygate4sd3_1

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.6

# CLOCK TREE
# Thirteen sinks on the free clock, six of them clock gates. The tree is built on clk
# alone, so each gate drives its few flops directly, and without the delay buffers that
# balance the gates against the flops or the dummy loads that balance the branches.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clk_nets clk \
  -buf_list {sky130_fd_sc_hd__clkbuf_1} \
  -root_buf sky130_fd_sc_hd__clkbuf_1 -no_insertion_delay -dont_use_dummy_load

# PORTS
# adc_top buffers every output and the clock with kit cells, so the block adds none.
export DONT_BUFFER_PORTS = 1

export NUM_CORES ?= 2
