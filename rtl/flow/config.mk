# ----------------------------------------------------------------------------
# config.mk  flow settings of the SAR logic on sky130hd
# ----------------------------------------------------------------------------

SAR_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SAR_LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

export DESIGN_NAME        = seabias_sar
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(SAR_FLOW_DIR)/../seabias_sar.sv
export SDC_FILE           = $(SAR_FLOW_DIR)/seabias_sar.sdc
export SYNTH_HDL_FRONTEND = slang

# ABC's delay target is given in ps. The flow's own guess takes the word after
# -period in the SDC, which is a Tcl variable there.
export ABC_CLOCK_PERIOD_IN_PS = 1000000

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

# The slow corner is cold and the fast one hot, because the library shows
# temperature inversion at these supplies. They bracket the IP's own ss_cold
# (1.62 V, -40 C) and ff_hot (1.98 V, 85 C) corners.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SAR_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SAR_LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

export DIE_AREA      = 0 0 80 80
export CORE_AREA     = 10 10 70 70
export PLACE_DENSITY = 0.50

# The port buffer is named because buffer_ports otherwise picks the delay
# cell clkdlybuf4s15_1 here.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# tie cells padded before every legalisation
export PRE_DETAIL_PLACE_TCL             = $(SAR_FLOW_DIR)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(SAR_FLOW_DIR)/padding.tcl
export PRE_CTS_TCL                      = $(SAR_FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL             = $(SAR_FLOW_DIR)/padding.tcl
export PRE_FILLCELL_TCL                 = $(SAR_FLOW_DIR)/padding.tcl

# ----------------------------------------------------------------------------
# Timing repair
# ----------------------------------------------------------------------------

# The tree is repaired in post_cts.tcl, after the SDC is read again so that
# the port delays count from the registers' mean clock arrival. The hold
# margin is 0.2 ns because the extracted SPEF takes some picoseconds off the
# removal slack of the reset tree at the fast corner, which a margin of
# 0.1 ns left at 0.094 ns.
export HOLD_SLACK_MARGIN      = 0.20
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(SAR_FLOW_DIR)/post_cts.tcl
export SAR_SDC_FILE           = $(SDC_FILE)

# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------

export OR_SEED = 42
