export DESIGN_NAME = wake_seq
export PLATFORM    = ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(FLOW_DIR)/../rtl/wake_seq.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# FLOORPLAN
# five registers and their gates take 270 um2, but the platform's TopMetal straps (pitch 75.6 um, offset
# 13.6 um) need a core at least 54 um wide and high: 62 um square, 97 um with the ring
export CORE_UTILIZATION = 7
export PLACE_DENSITY    = 0.60

# CORNERS: the flow repairs both, each with its own Liberty
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# PORTS
# the ports meet phase_gen's own cells a few microns away: port buffers would only add leakage in
# power-down (0.03 uA for five at ff_hot)
export DONT_BUFFER_PORTS = 1

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree too; the smallest buffer and no dummy load: five registers
# need no more, and every tree cell leaks in power-down (7 nA a buf_2 at ff_hot)
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -sink_clustering_size 8 \
  -distance_between_buffers 100 -buf_list sg13g2_buf_1 -dont_use_dummy_load

# CELLS
# awb and runb drive two or three gates a few microns away: inv_1 is enough, and leaks least
export DONT_USE_CELLS += sg13g2_inv_2 sg13g2_inv_4 sg13g2_inv_8 sg13g2_inv_16

# FILL
# fill cells without devices: decap cells leak through their gate oxide in power-down (design review D2)
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
