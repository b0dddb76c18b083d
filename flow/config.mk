FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_ROOT := $(abspath $(FLOW_DIR)/..)
KIT_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# DESIGN
export DESIGN_NAME = lahfwd_ctrl
export DESIGN_NICKNAME = lahfwd_ctrl
export PLATFORM = sky130hd
export VERILOG_FILES = $(addprefix $(PROJECT_ROOT)/,$(shell cat $(PROJECT_ROOT)/rtl/sources.f))
export SDC_FILE = $(FLOW_DIR)/lahfwd_ctrl.sdc

# SYNTHESIS
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc

# The flow takes the first period in the SDC (20, in ns) as picoseconds for
# abc, which asks for the fastest mapping. That is kept on purpose, because the
# loss-of-reference detector's paths within fb's 2.65 ns high phase are the tightest.
export ABC_CLOCK_PERIOD_IN_PS = 20

# The kit's full and half adders are slow in carry, and one sat on a fb
# half-cycle path, so the flow's adder mapping is turned off and abc maps
# the subtraction into gates.
export ADDER_MAP_FILE :=

# CORNERS
# The kit has no Liberty at 125 C or at 1.71 V. The slow view is taken at 1.60 V
# and 100 C, below the lowest supply, and the fast one at 1.95 V and -40 C.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN AND REPAIR
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export HOLD_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

# REPORTS
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corners.tcl
