# ORFS design config of the small gt_tffr_1 counter (python3 -m gamma_tally.orfs ripple ...).
include $(dir $(DESIGN_CONFIG))../common.mk
export DESIGN_NAME = ripple
export DESIGN_NICKNAME = ripple
export SDC_FILE = $(dir $(DESIGN_CONFIG))constraint.sdc
# fixed: the power ring needs a core of 100 um or more, 20 um inside the die
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY ?= 0.30
