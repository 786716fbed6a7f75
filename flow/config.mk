# lugmix_ctrl on sky130hd, for the stock OpenROAD flow

ifndef LUGMIX_ROOT
export LUGMIX_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
endif

export DESIGN_NAME = lugmix_ctrl
export PLATFORM    = sky130hd

export VERILOG_FILES = $(LUGMIX_ROOT)/rtl/lugmix_ctrl.sv
export SDC_FILE      = $(LUGMIX_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# floorplan, a fixed 50 um core for about 90 cells
export DIE_AREA  = 0 0 70 70
export CORE_AREA = 10 10 60 60
export PLACE_DENSITY = 0.4

# slow and fast corners, repaired together
# The slow library is the hot end at 1.60 V and the fast one the cold end at 1.95 V,
# the nearest views to the 1.62 to 1.98 V supply.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2
export SETUP_SLACK_MARGIN = 0.2

export OR_SEED = 7
