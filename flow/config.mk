# ============================================================================
# config.mk  ORFS settings for the coeladder sequencer
# ============================================================================

FLOW_DIR := $(dir $(lastword $(MAKEFILE_LIST)))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)

# ---- design -----------------------------------------------------------------
export DESIGN_NAME     = coeladder_seq
export DESIGN_NICKNAME = coeladder_seq
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(ROOT_DIR)/rtl/coeladder_seq.sv
export SDC_FILE      = $(ROOT_DIR)/flow/constraint.sdc

# ---- corners ----------------------------------------------------------------
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# ---- floorplan --------------------------------------------------------------
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(ROOT_DIR)/flow/make_tracks.tcl

# ---- repair -----------------------------------------------------------------
export HOLD_SLACK_MARGIN = 0.1

# ---- clock tree -------------------------------------------------------------
# Liberty's fanout limit of 8 binds the tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# At 1 MHz the tree needs little drive, and its buffers' own power counts in
# the sequencer's budget.
export CTS_BUF_LIST = sg13g2_buf_2

# ---- route ------------------------------------------------------------------
export FASTROUTE_TCL = $(ROOT_DIR)/flow/fastroute.tcl

# Decap cells placed as fill after routing break the rules, so the fill takes
# filler cells only.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
