# ustpulse_ctrl in the stock flow on sky130hd

export DESIGN_NAME     = ustpulse_ctrl
export DESIGN_NICKNAME = ustpulse_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/ustpulse_ctrl.sv
export SDC_FILE      = $(PROJECT_ROOT)/flow/ustpulse_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# slow and fast corners
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# A fixed die rather than a utilisation, because the power grid's met4 and met5
# straps (27 um pitch) need a few pitches to land on a block of thirty cells.
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4
export PLACE_DENSITY = 0.5

export SKIP_LAST_GASP = 1
