# Controller through the stock flow on sky130hd
FLOW_SOURCES := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
GRISEL_ROOT := $(patsubst %/,%,$(dir $(FLOW_SOURCES)))

export DESIGN_NAME = alr_ctrl
export DESIGN_NICKNAME = alr_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(GRISEL_ROOT)/rtl/alr_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_SOURCES)/constraint.sdc
export SIGNOFF_SDC_TCL ?= $(abspath $(dir $(realpath $(shell command -v signoff)))/../sdc.tcl)

# The SDC gives the period in ns, and synthesis reads its number as ps.
export ABC_CLOCK_PERIOD_IN_PS = 10000000

# SDC_FILE is unset by the time POST_CTS_TCL runs
export GRISEL_SDC = $(SDC_FILE)

# slow and fast corners, each repaired, from the kit views nearest the ends of 1.62 to 1.98 V and 0 to 70 C
SKY130_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan, a few hundred cells at most
export CORE_UTILIZATION = 20
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.5

# timing repair once the tree is built
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_SOURCES)/post_cts.tcl

# corner slacks and antennas of the routed design
export POST_FINAL_REPORT_TCL = $(FLOW_SOURCES)/final_checks.tcl
