# ---------------------------------------------------------------------------
# config.mk  OpenROAD flow settings of the decimator
# ---------------------------------------------------------------------------
export DESIGN_NAME = zoom_decim
export PLATFORM    = sky130hd

FLOW_DIR    := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_DIR)/../..)
SHARED_DIR  := $(abspath $(FLOW_DIR)/../zoom_ctrl)

export VERILOG_FILES = $(PROJECT_DIR)/rtl/zoom_decim.sv $(PROJECT_DIR)/rtl/decim_fuzz.sv \
                       $(PROJECT_DIR)/rtl/decim_cic.sv $(PROJECT_DIR)/rtl/decim_fir.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc

# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------
include $(SHARED_DIR)/corners.mk

# ---------------------------------------------------------------------------
# Synthesis
# ---------------------------------------------------------------------------
# One clk period of 500 ns leaves every stage far inside its setup, so
# synthesis maps for area
export ABC_AREA = 1

# ---------------------------------------------------------------------------
# Floorplan, placement and timing repair
# ---------------------------------------------------------------------------
export CORE_UTILIZATION  = 50
export HOLD_SLACK_MARGIN = 0.1

export POST_CTS_TCL = $(SHARED_DIR)/cts_names.tcl

# ---------------------------------------------------------------------------
# Reports
# ---------------------------------------------------------------------------
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/report.tcl
