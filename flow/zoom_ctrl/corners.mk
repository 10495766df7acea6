# ---------------------------------------------------------------------------
# corners.mk  Liberty corners of the logic flows
# ---------------------------------------------------------------------------
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# The digital supply runs from 1.62 to 1.98 V over -40 to 85 C. No Liberty
# is characterised at 1.62 V, so the slow corner takes the nearest one
# below it, 1.60 V, which is slower still. At that voltage -40 C is slower
# than 100 C. The fast corner takes 1.95 V at -40 C, the fastest file; none
# reaches 1.98 V, and the 30 mV left over is worth about 2 % of a gate delay,
# inside the SDC's 5 % early derate.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
