# kowsar_ctrl on sky130hd, stock flow
export DESIGN_NAME     = kowsar_ctrl
export DESIGN_NICKNAME = kowsar_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES       = $(KOWSAR_ROOT)/rtl/kowsar_ctrl.sv
export SDC_FILE            = $(KOWSAR_ROOT)/flow/kowsar_ctrl/constraint.sdc
export SYNTH_HDL_FRONTEND  = slang

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.55

# Repair at both ends of the kit's corners, as sign-off times them
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES  = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Margins that cover the 5% derate of the sign-off timing
export SETUP_SLACK_MARGIN = 0.3
export HOLD_SLACK_MARGIN  = 0.1
