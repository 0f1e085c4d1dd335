# ORFS design configuration for the logic (pll_ctrl) on ASAP7
FUNDAX_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export PLATFORM = asap7
export DESIGN_NAME = pll_ctrl
export DESIGN_NICKNAME = pll_ctrl

# flow/run.sh passes the list from rtl/rtl.mk
export VERILOG_FILES = $(addprefix $(FUNDAX_FLOW)/../,$(FUNDAX_RTL))
export SDC_FILE = $(FUNDAX_FLOW)/pll_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# The platform's default corner is the fast one, so synthesis would map for FF.
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# RVT cells miss 250 MHz at the slow corner by 1.8 ns on the sequencer's RELOCK arithmetic
# and LVT by 0.3 ns (synthesised netlist, no wires), so the whole block uses SLVT.
export ASAP7_USE_VT = SLVT

export CORE_UTILIZATION = 45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60

# The tree is built without repair, and flow/post_cts.tcl repairs against the SDC
# again once the clocks are propagated.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FUNDAX_FLOW)/post_cts.tcl
export FUNDAX_SDC = $(FUNDAX_FLOW)/pll_ctrl.sdc
export HOLD_SLACK_MARGIN = 20
export SKIP_LAST_GASP = 1

# per-corner worst slack for scripts/fundax/flowreport.py
export POST_FINAL_REPORT_TCL = $(FUNDAX_FLOW)/final_corners.tcl
