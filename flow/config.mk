export DESIGN_NAME = pll_ctrl
export PLATFORM    = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv))
export SDC_FILE      = $(DESIGN_DIR)/pll_ctrl.sdc

# both corners are repaired; the flow reads its typical view only for synthesis
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.1

# ABC maps the modulator's adders faster than the kit's full-adder chains
export ADDER_MAP_FILE :=

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.50
export TNS_END_PERCENT  = 100
