# ORFS design config of the pixel column (kit-only or mixed netlist, same constraints).
#   python3 -m gamma_tally.orfs pixel_column {kit,mixed} NETLIST   (or: make column)
include $(dir $(DESIGN_CONFIG))../common.mk
export DESIGN_NAME = pixel_column
export DESIGN_NICKNAME = pixel_column
export SDC_FILE = $(dir $(DESIGN_CONFIG))constraint.sdc
# 2200 cells, ~36000 um2: 40 % utilisation gives a core well above the 100 um the
# power ring needs.
export CORE_UTILIZATION ?= 40
export PLACE_DENSITY ?= 0.60
