# PIPRA loop logic (rtl/pipra_core.sv and its sources) through the stock ORFS asap7 flow.
# Read by $(FLOW_HOME)/Makefile as DESIGN_CONFIG; flow/run.sh is the bench that drives it.

# The project root, from this file's own place (the Makefile includes it first).
PIPRA_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export PLATFORM       = asap7
export DESIGN_NAME    = pipra_core
export DESIGN_NICKNAME = pipra_core

# SystemVerilog through Yosys' built-in slang front end; all sources at once, top named.
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES  = $(PIPRA_ROOT)/rtl/pipra_core.sv \
                        $(PIPRA_ROOT)/rtl/pd_decode.sv \
                        $(PIPRA_ROOT)/rtl/lf.sv \
                        $(PIPRA_ROOT)/rtl/lock_det.sv
export SDC_FILE       = $(PIPRA_ROOT)/flow/constraint.sdc
# SDC_FILE is unset after synthesis: the post-CTS hook reads the SDC under this name.
export PIPRA_SDC      = $(SDC_FILE)

# Synthesis maps against the slow (SS, 0.63 V, 100 C) library: the platform's default corner is the fast one.
export CORNER         = WC

# Timing repair sees both corners: setup at slow, hold at fast.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
# Hold repair aims 20 ps past zero (asap7 times in ps), so the fast corner keeps a margin after routing.
export HOLD_SLACK_MARGIN = 20

# Port budgets follow the tree: the SDC times ports from the registers' mean clock arrival, so the
# flow's own post-CTS repair is skipped and redone in the hook, after the SDC is read again with the
# tree built (the hook is written by flow/run.sh into the build folder).
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL   = $(WORK_HOME)/post_cts.tcl
# Per-corner worst slacks into the final reports, for the bench to parse.
export POST_FINAL_REPORT_TCL = $(WORK_HOME)/post_final_report.tcl

# Floorplan: a small square core, about 45 % of it cells (about 3,300 generic cells in synthesis).
export CORE_UTILIZATION  = 45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.60
