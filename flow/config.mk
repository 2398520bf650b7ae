# ------------------------------------------------------------
# config.mk : stock OpenROAD flow settings for seq on sky130hd
# ------------------------------------------------------------

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)

# design
export DESIGN_NAME        = seq
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(ROOT_DIR)/rtl/seq.sv
export SDC_FILE           = $(FLOW_DIR)/seq.sdc
export SYNTH_HDL_FRONTEND = slang

# timing corners
KIT_LIB_DIR              = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export DIE_AREA          = 0 0 60 60
export CORE_AREA         = 6 6 54 54
export PLACE_DENSITY     = 0.50
