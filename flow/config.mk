# ------------------------------------------------------------------------------
# config.mk : stock-flow settings of the vt_ctrl logic
# ------------------------------------------------------------------------------

FLOW_PROJECT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME     = vt_ctrl
export DESIGN_NICKNAME = vt_ctrl
export PLATFORM        = sky130hd

# mash_cosim.sv and p_player.sv are testbench wrappers, not part of the logic.
export VERILOG_FILES = $(addprefix $(FLOW_PROJECT)/rtl/, \
                         vt_ctrl.sv vt_seq.sv vt_lock.sv vt_ramp.sv vt_regs.sv \
                         vt_sync.sv vt_reset_sync.sv mash111.sv)
export SYNTH_HDL_FRONTEND = slang

# The kit's full-adder cells made a ten-bit half of the modulator miss the
# div_out period at the slow corner, so the adders are left to ABC.
export ADDER_MAP_FILE =
export SDC_FILE           = $(FLOW_PROJECT)/flow/constraints.sdc
export LOGIC_SDC          = $(FLOW_PROJECT)/flow/constraints.sdc

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
# The kit has no Liberty at 1.71 V and 125 C or at 1.89 V and -40 C, so the
# nearest slow and fast sets stand in.

KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ------------------------------------------------------------------------------
# Floorplan, placement and repair
# ------------------------------------------------------------------------------

# A sparse floorplan: at 40 % and a density of 0.60 the detailed router spent
# 17 CPU minutes on met1 shorts, at 30 % and 0.40 it took 11.
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.40
export NUM_CORES        = 2

export HOLD_SLACK_MARGIN      = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_PROJECT)/flow/post_cts.tcl

# Last-gasp repair made about 1,100 moves on the modulator's path after global
# route without gain, at some 4 CPU minutes, so it is left out.
export SKIP_LAST_GASP = 1

