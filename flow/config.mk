# dewprobe_sequencer on sky130hd, for the stock ORFS Makefile (flow/run.sh)
export DESIGN_NAME = dewprobe_sequencer
export DESIGN_NICKNAME = dewprobe_sequencer
export PLATFORM = sky130hd

PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
PDK_ROOT ?= /opt/pdk
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# The project's gate netlist, which run.sh writes with synth/dewprobe_sequencer.tcl. The stock
# synthesis leaves the event flag's asynchronous load unmapped ($_ALDFFE_NPP_).
export SYNTH_NETLIST_FILES = $(WORK_HOME)/dewprobe_sequencer.v
export SDC_FILE = $(PROJECT_ROOT)/flow/dewprobe_sequencer.sdc

# Slow and fast corners, repaired together
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.5

# Worst paths at each corner, after the final extraction
export POST_FINAL_REPORT_TCL = $(PROJECT_ROOT)/flow/corner_reports.tcl
