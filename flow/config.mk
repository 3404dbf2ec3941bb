# Delquar logic in the stock OpenROAD flow
#
# Read by the flow's Makefile through DESIGN_CONFIG; flow/run.sh sets
# DELQUAR_ROOT and puts every run-time file under its own work folder.

export DESIGN_NAME = delquar_logic
export DESIGN_NICKNAME = delquar_logic
export PLATFORM = ihp-sg13g2

# Sources, read by the slang front end built into Yosys
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(DELQUAR_ROOT)/logic/*.sv))
export SDC_FILE = $(DELQUAR_ROOT)/flow/delquar_logic.sdc
export DELQUAR_INPUT_DELAYS = $(DELQUAR_ROOT)/flow/input_delays.sdc

# Corners: the stock flow repairs only the corners it is given
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan and placement
export CORE_UTILIZATION = 45
export PLACE_DENSITY = 0.55
export ABC_AREA = 1

# Repair margins
# Timing repair works on the worst 5% of failing endpoints, not all of
# them, which bounds its time when a path cannot close.
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.0
export TNS_END_PERCENT = 5

# Clock tree: Liberty's fanout limit of 8 binds the tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing grid on the cells' pitches, lighter global routing
export MAKE_TRACKS = $(DELQUAR_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(DELQUAR_ROOT)/flow/fastroute.tcl

# Fillers without decap cells, by the stock step after routing
# Placed before detailed routing, they took every free site, and the
# antenna repair after routing could not place its diodes (DPL-0036).
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Metal fill by the platform's rules, as the stock designs use it
# The rules cover Metal1 to TopMetal2 only, not Activ or GatPoly.
export USE_FILL = 1

# Detailed routing stops after a bounded count of passes
export DETAILED_ROUTE_END_ITERATION = 25

# Two threads at most
export NUM_CORES = 2

# Worst slack of each corner, after the final report
export POST_FINAL_REPORT_TCL = $(DELQUAR_ROOT)/flow/corner_slack.tcl
