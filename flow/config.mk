# llatune_cal through the stock OpenROAD flow (ORFS) on sky130hd.
# Run from the project's root (flow/run.sh does, with WORK_HOME under build/):
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk WORK_HOME=build/flow/run/orfs
# One route, constrained at the fastest clock the SAR may see (20 ns, 50 MHz); flow/sta.tcl then
# judges the routed block at 100 ns and 20 ns, one corner at a time.

# Absolute paths: ORFS runs its tools from the caller's folder, but the SDC is re-read after CTS.
LLATUNE_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LLATUNE_ROOT := $(abspath $(LLATUNE_FLOW)/..)

export DESIGN_NAME = llatune_cal
export PLATFORM    = sky130hd

# SystemVerilog (always_ff, logic, casts): read through yosys's built-in slang front end.
export VERILOG_FILES      = $(LLATUNE_ROOT)/rtl/llatune_cal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(LLATUNE_FLOW)/constraint.sdc
# The SDC sets its period through a variable, which ORFS can't parse: give ABC the 20 ns itself.
export ABC_CLOCK_PERIOD_IN_PS = 20000
# SDC_FILE is unset by CTS (closing notes, "Every kit"): the post-CTS hook finds the SDC by this name.
export LLATUNE_SDC        = $(LLATUNE_FLOW)/constraint.sdc

# Never committed: every output under build/ unless the caller names another WORK_HOME.
export WORK_HOME    ?= $(LLATUNE_ROOT)/build/flow/orfs
export FLOW_VARIANT ?= base

# The machine's cores are shared: one thread per tool.
export NUM_CORES = 1

# Repair at both corners (closing notes, "Every kit"): setup at ss -40 C 1.60 V, hold at ff -40 C 1.95 V,
# the corners flow/sta.tcl judges.
LLATUNE_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LLATUNE_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LLATUNE_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# A little over zero, so that the flow's two-corner session and sign-off's one-corner ones agree.
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Port budgets follow the built tree: no repair inside CTS, but the SDC re-read and repair in the hook.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(LLATUNE_FLOW)/post_cts.tcl

# 32 registers and about 130 cells from synthesis: a small square core (75 um die), pins placed by the flow.
export CORE_UTILIZATION  = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 4
export PLACE_DENSITY     = 0.55

# A flat netlist: sign-off reads the layout flat.
export SYNTH_HIERARCHICAL = 0
