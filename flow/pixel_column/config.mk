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
# Fillers: the kit's fill_1/fill_2 only (Metal1 rails and nothing else). ORFS places fillers
# after detailed routing without looking at the routing; the platform's list also offers
# sg13g2_decap_4/_8, whose Metal1 straps end 0.13 um inside the cell edge: the kit column
# routed with it had one M1.b in the kit DRC (a Via1's Metal1 0.145 um from a decap_4's VSS
# strap dropped beside it after routing). The same list for the kit and the mixed column.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
