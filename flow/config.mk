# Trim-search controller on sky130hd

export DESIGN_NAME = trim_search
export DESIGN_NICKNAME = trim_search
export PLATFORM = sky130hd

# project files, found from this configuration's own folder
export DUITRA_FLOW = $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(abspath $(DUITRA_FLOW)/../rtl/trim_search.sv)
export SDC_FILE = $(DUITRA_FLOW)/constraint.sdc

# time at the slow and fast Liberty corners
export LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# repair hold with a margin, so the derated fast corner keeps positive slack
export HOLD_SLACK_MARGIN = 0.2
export SETUP_SLACK_MARGIN = 0.2

# small die
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.55
