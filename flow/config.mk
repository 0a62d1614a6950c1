# ==============================================================================
# config.mk   Stock OpenROAD flow of lna_seq on sky130hd
# ==============================================================================

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ---- Design -------------------------------------------------------------------
export DESIGN_NAME        = lna_seq
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(FLOW_DIR)/../rtl/lna_seq.sv
export SDC_FILE           = $(FLOW_DIR)/lna_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# ---- Corners ------------------------------------------------------------------
# Slow hot and fast cold Liberty, nearest the ss and ff corners of the macro
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ---- Floorplan ----------------------------------------------------------------
# A core of 50 um holds one met4 and one met5 strap of the platform's grid
export DIE_AREA  = 0 0 70 70
export CORE_AREA = 10 10 60 60

# ---- Repair and seed ----------------------------------------------------------
# Hold is repaired 0.1 ns past zero, because the final extraction moves the
# fast corner's hold paths from the estimate that repair works on
export HOLD_SLACK_MARGIN = 0.1
export OR_SEED           = 1
