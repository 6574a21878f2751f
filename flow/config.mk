# licspine_ctrl through the stock ORFS flow on asap7
export DESIGN_NAME = licspine_ctrl
export DESIGN_NICKNAME = licspine_ctrl
export PLATFORM = asap7

export VERILOG_FILES = $(sort $(wildcard $(LICSPINE_ROOT)/rtl/*.sv))
export SDC_FILE = $(LICSPINE_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN = 20

# floorplan
# The cells take about 230 um2 after synthesis, so the 28 um core is 30% full. Cores at 40
# and 55% routed no faster.
export DIE_AREA = 0 0 32 32
export CORE_AREA = 2 2 30 30
export PLACE_DENSITY = 0.45
# A site of padding on each side keeps cells from abutting, which cut each router's pin
# access from about 33 s to 13 s.
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

export POST_FINAL_REPORT_TCL = $(LICSPINE_ROOT)/flow/corners.tcl
