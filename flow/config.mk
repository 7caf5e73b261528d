export DESIGN_NAME = adc_ctrl
export PLATFORM = ihp-sg13g2

export ADC_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
export VERILOG_FILES = $(ADC_ROOT)/rtl/adc_ctrl.sv
export SDC_FILE = $(ADC_ROOT)/flow/adc_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# both ends of the library in every repair
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# the liberty fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_CLUSTER_DIAMETER = 50
export CTS_BUF_DISTANCE = 100

# routing grid on the cell pitch
export MAKE_TRACKS = $(ADC_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(ADC_ROOT)/flow/fastroute.tcl

# fill without decaps, placed ahead of detailed routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(ADC_ROOT)/flow/fill.tcl

# slack of each corner for the bench
export POST_FINAL_REPORT_TCL = $(ADC_ROOT)/flow/corners.tcl

export NUM_CORES ?= 2
