# mendac_ctrl on sky130hd

MENDAC_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME = mendac_ctrl
export PLATFORM    = sky130hd

export VERILOG_FILES      = $(MENDAC_ROOT)/logic/mendac_ctrl.sv
export SDC_FILE           = $(MENDAC_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Floorplan
export CORE_UTILIZATION  = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 4

# Slow and fast corners
# The slow library (ss, 1.60 V, 100 C) and the fast one (ff, 1.95 V, -40 C) lie outside the 1.71 to 1.89 V
# and 0 to 70 C of the macro, on either side.
SKY130HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Repair hold with some margin, so that it survives the final extraction
export HOLD_SLACK_MARGIN = 0.1
