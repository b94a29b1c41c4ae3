LENIF_DESIGN := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LENIF_ROOT := $(abspath $(LENIF_DESIGN)/../..)

export DESIGN_NAME = lenif_counter
export PLATFORM = sky130hd
export VERILOG_FILES = $(LENIF_ROOT)/rtl/lenif_counter.sv
export SDC_FILE = $(LENIF_DESIGN)/constraint.sdc

# slow and fast corners from the PDK's own Liberty
PDK_ROOT ?= /opt/pdk
LENIF_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LENIF_LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LENIF_LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export DIE_AREA = 0 0 100 100
export CORE_AREA = 10 10 90 90
export PLACE_DENSITY = 0.65

# The stock repair after the clock tree runs on constraints read before it was
# built, so it is skipped and post_cts.tcl repairs against the SDC read again.
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(LENIF_DESIGN)/post_cts.tcl
export LENIF_SDC = $(SDC_FILE)

# worst slack of each corner on the routed design
export POST_FINAL_REPORT_TCL = $(LENIF_DESIGN)/corner_slack.tcl
