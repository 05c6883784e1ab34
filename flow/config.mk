# molinj_logic on the stock sky130hd flow

export DESIGN_NAME = molinj_logic
export DESIGN_NICKNAME = molinj_logic
export PLATFORM = sky130hd

# sources
# The clock-gate model is left out, so the gates stay the kit's dlclkp_1 from its Liberty.
export VERILOG_FILES = $(filter-out %/sky130_fd_sc_hd__dlclkp_1.sv %/molinj_track.sv,$(wildcard $(MOLINJ_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(MOLINJ_ROOT)/flow/molinj_logic.sdc

# corners
# The slowest and fastest kit libraries at or beyond the project's ss (1.71 V, 125 C) and
# ff (1.89 V, -40 C) corners. The kit has no 125 C view, so the slow one is the 1.60 V view.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
# At 40 % and the platform's density of 0.60 the first detailed route needed six passes from
# 4,824 violations, and this spread seven from 4,425, so it barely shortens the route. Most of
# the route's time is met1 shorts.
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2

# global routing
export FASTROUTE_TCL = $(MOLINJ_ROOT)/flow/fastroute.tcl

# timing repair
# The rows read the worst slack, and the worst path is repaired whatever the share, so setup
# repair stops after the worst 5 % of violating endpoints. At the stock 100 % the global-route
# repair ran over 16 minutes on paths that cannot close at this period.
export TNS_END_PERCENT = 5
export HOLD_SLACK_MARGIN = 0.05

# per-corner slack and the applied constraints
export POST_FINAL_REPORT_TCL = $(MOLINJ_ROOT)/flow/corner_report.tcl
