# ORFS design config of the every-cell block (python3 -m gamma_tally.orfs every_cell ...).
include $(dir $(DESIGN_CONFIG))../common.mk
export DESIGN_NAME = every_cell
export DESIGN_NICKNAME = every_cell
export SDC_FILE = $(dir $(DESIGN_CONFIG))constraint.sdc
# fixed: the power ring needs a core of 100 um or more, 20 um inside the die
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY ?= 0.30
# Fillers: OpenROAD's filler_placement fills each gap with the widest master first; of
# masters of the same width it takes whichever its sort leaves first, which was always the
# kit's sg13g2_fill_1. gt_fill_1 is the only one-site filler here, so every odd gap ends in it.
export FILL_CELLS = sg13g2_fill_2 gt_fill_1
