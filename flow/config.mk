FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

# DESIGN
export PLATFORM = sky130hd
export DESIGN_NAME = idac_decoder
export DESIGN_NICKNAME = idac_decoder
export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/idac_decoder.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# ORFS takes ABC's period from the SDC's text, where it is a Tcl variable, so it is given here in ps
export ABC_CLOCK_PERIOD_IN_PS = 1000000

# CORNERS
SKY130_HD_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4
export PLACE_DENSITY = 0.45

# TIMING REPAIR
# The stock repair after the tree runs before the port delays follow the tree, so it is
# skipped and run again in the hook once the SDC has been read with the tree built.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export DECODER_SDC = $(SDC_FILE)
