# mix_seq on sky130hd

export DESIGN_NAME     = mix_seq
export DESIGN_NICKNAME = mix_seq
export PLATFORM        = sky130hd

export VERILOG_FILES = $(MIX_SEQ_ROOT)/rtl/mix_seq.sv
export SDC_FILE      = $(MIX_SEQ_ROOT)/flow/mix_seq.sdc
export MIX_SEQ_SDC   = $(MIX_SEQ_ROOT)/flow/mix_seq.sdc
export SYNTH_HDL_FRONTEND = slang

export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.4
export NUM_CORES = 2

# Repair both Liberty corners that bracket the supply
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v40.lib
export FAST_LIB_FILES  = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v65.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Repair timing after the tree with the SDC read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(MIX_SEQ_ROOT)/flow/post_cts.tcl
