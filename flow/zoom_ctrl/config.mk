# ---------------------------------------------------------------------------
# config.mk  OpenROAD flow settings of the conversion control
# ---------------------------------------------------------------------------
export DESIGN_NAME = zoom_ctrl
export PLATFORM    = sky130hd

FLOW_DIR    := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_DIR)/../..)

export VERILOG_FILES = $(PROJECT_DIR)/rtl/zoom_ctrl.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc

# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------
include $(FLOW_DIR)/corners.mk

# ---------------------------------------------------------------------------
# Synthesis
# ---------------------------------------------------------------------------
# The kit's half and full adder cells made the clamp and DWA adders the
# slowest stage from K to sel (11.3 ns against 8.0 ns at the slow corner)
export ADDER_MAP_FILE :=

# ---------------------------------------------------------------------------
# Floorplan, placement and timing repair
# ---------------------------------------------------------------------------
export CORE_UTILIZATION  = 40
export HOLD_SLACK_MARGIN = 0.1

# The SAR register takes clk on its clear, and the late and reset flops
# rely on that clear for hold at clk falling. The timer follows clear arcs
# only when told, so every step gets the setting before the SDC is read.
export PLATFORM_TCL = $(FLOW_DIR)/timing.tcl

# The tree builder also grows trees on nets that carry clk as data, such as
# the unit selection's enable, in the middle of dense logic. Their wide
# spacing rules left shorts that detailed routing could not clear, so every
# tree is routed with the default rules.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -apply_ndr none

# The tree builder names its buffers after the bracketed clock ports
export POST_CTS_TCL = $(FLOW_DIR)/cts_names.tcl

# ---------------------------------------------------------------------------
# Reports
# ---------------------------------------------------------------------------
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/report.tcl
