# ----------------------------------------------------------------------------
# config.mk   ORFS design settings of pump_ctrl
# ----------------------------------------------------------------------------

PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
KIT_LIB      := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Design
export DESIGN_NAME        = pump_ctrl
export DESIGN_NICKNAME    = pump_ctrl
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/pump_ctrl.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/pump_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# Corners
# At 1.60 V the controller's paths are slower at -40 C than at 100 C, so the
# cold library bounds the slow corner and its 0 to 70 C.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
export DIE_AREA           = 0 0 60 60
export CORE_AREA          = 10.12 10.88 49.68 48.96
export PLACE_DENSITY      = 0.5

# Port buffers
# The resizer's own pick was the delay cell clkdlybuf4s15_1, which put
# 0.4 to 0.7 ns on DEC and EN and on the gated clock.
export BUFFER_PORTS_ARGS  = -buffer_cell sky130_fd_sc_hd__clkbuf_2
