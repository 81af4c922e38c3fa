export DESIGN_NAME     = clodra_logic
export DESIGN_NICKNAME = clodra_logic
export PLATFORM        = sky130hd

# DESIGN
RTL = $(CLODRA_ROOT)/rtl
export VERILOG_FILES = $(RTL)/clodra_logic.sv $(RTL)/clodra_regs.sv $(RTL)/clodra_sequencer.sv \
                       $(RTL)/clodra_search.sv $(RTL)/clodra_tap_counter.sv $(RTL)/clodra_lock_detect.sv \
                       $(RTL)/clodra_ramp.sv $(RTL)/clodra_trim.sv $(RTL)/clodra_mash.sv
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS         = -noabc
export SDC_FILE           = $(DESIGN_DIR)/constraint.sdc

# CORNERS
HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION      = 30
export PLACE_DENSITY         = 0.45
export GPL_TIMING_DRIVEN     = 0
export GPL_ROUTABILITY_DRIVEN = 0
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# REPAIR
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.05
export TNS_END_PERCENT    = 100

export OR_SEED = 1
