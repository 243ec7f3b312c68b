# ---- fratail_seq: the kit's stock OpenROAD flow (ORFS, sky130hd) on the wake sequencer ----
# Read by $FLOW_HOME/Makefile as DESIGN_CONFIG; flow/run.tcl runs it (make flow). The reasons
# for the settings are in doc/sequencer.md.

FRATAIL_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
FRATAIL_ROOT := $(abspath $(FRATAIL_FLOW)/..)
SC_HD_LIB    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = fratail_seq
export DESIGN_NICKNAME = fratail_seq
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(FRATAIL_ROOT)/rtl/fratail_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FRATAIL_FLOW)/constraint.sdc
# The SDC again after the clock tree (post_cts.tcl), under a name of the project's: ORFS unsets
# SDC_FILE by then.
export FRATAIL_SDC        = $(FRATAIL_FLOW)/constraint.sdc
# The RTL's clock gate (a latch and an AND) becomes the kit's integrated clock gate.
export SYNTH_CANONICALIZE_TCL = $(FRATAIL_FLOW)/clock_gate.tcl

# ORFS reads the first number after -period as picoseconds; the SDC is in ns.
export ABC_CLOCK_PERIOD_IN_PS = 31250
# 32 MHz leaves the logic idle most of a cycle: map for area, and so for leakage.
export ABC_AREA = 1

# The slow and fast Liberty of sky130_fd_sc_hd: every repair sees both corners. They are the
# sign-off's own sky130hd pair (slow 1.60 V 100 C, fast 1.95 V -40 C), the nearest the kit has to
# the macro's 1.62 V hot and 1.98 V cold.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Repair after the tree in post_cts.tcl, with the SDC read again (signoff help closing).
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FRATAIL_FLOW)/post_cts.tcl

# About 40 cells: a small core with room for the tap columns and one strap of each grid layer.
export DIE_AREA  = 0 0 50 50
export CORE_AREA = 5 5 45 45
export PLACE_DENSITY = 0.5
