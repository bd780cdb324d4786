# Etavel trim logic through the kit's stock OpenROAD flow on sky130hd (run by flow/flow.sh)
ETV_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)

export DESIGN_NAME     = etv_trim_ctrl
export DESIGN_NICKNAME = etv_trim_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(ETV_ROOT)/rtl/etv_trim_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(ETV_ROOT)/flow/etv_trim_ctrl.sdc

# repair and report at two Liberty corners around the supply and temperature range (1.62..1.98 V, -20..85 C): ss at
# 1.60 V and -40 C (at this supply the cold ss library is the slower one: 0.09 ns less setup slack than at 100 C), and
# ff at 1.95 V and -40 C (0.013 ns less hold slack than at 100 C); the kit has no library at 1.62 or 1.98 V
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES  = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# repair until 0.1 ns of slack is left at both corners
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# about 440 cells (71 registers): a small square core at low density, so that routing stays clean
export CORE_UTILIZATION = 25
export PLACE_DENSITY    = 0.45
