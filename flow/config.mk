# sar_cal through the stock ORFS flow for ihp-sg13g2

FLOW_FOLDER := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = sar_cal
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES      = $(FLOW_FOLDER)/../rtl/sar_cal.sv
export SDC_FILE           = $(FLOW_FOLDER)/sar_cal.sdc
export SYNTH_HDL_FRONTEND = slang

# repair at both corners
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 15
export PLACE_DENSITY    = 0.5

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The platform's tracks miss the cells' grid. flow.tcl writes both scripts
# into the run folder.
export MAKE_TRACKS   = $(WORK_HOME)/tracks.tcl
export FASTROUTE_TCL = $(WORK_HOME)/fastroute.tcl

# fill without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
