# Shared ORFS settings for gamma-tally blocks (included by flow/<design>/config.mk).
# The driver (python3 -m gamma_tally.orfs) sets GT_REPO, GT_NETLIST, GT_GDS_DIR and
# FLOW_VARIANT; nothing here names a machine path: the kit comes from $PDK_ROOT.
export PLATFORM = ihp-sg13g2
PDK_ROOT ?= /opt/pdk
GT_KIT := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell

# Our gate-level netlist goes in as is: ORFS copies it and does not re-synthesize.
export SYNTH_NETLIST_FILES = $(GT_NETLIST)
export VERILOG_FILES = $(GT_NETLIST)

# gamma-tally: LEF and Liberty from library/, GDS built from our sources (make gds).
# GT_LEF/GT_LIB: the driver's snapshot of library/ in the run folder, so that editing the
# library during a run does not make ORFS start over (its stages depend on these files).
GT_LEF ?= $(GT_REPO)/library/gamma_tally.lef
GT_LIB ?= $(GT_REPO)/library/gamma_tally_typ_1p20V_25C.lib
export ADDITIONAL_LEFS = $(GT_LEF)
export ADDITIONAL_LIBS = $(GT_LIB)
export ADDITIONAL_GDS = $(sort $(wildcard $(GT_GDS_DIR)/gt_*.gds))
# The kit's Liberty (ORFS's platform copies are older), then ours.
export LIB_FILES = $(GT_KIT)/lib/sg13g2_stdcell_typ_1p20V_25C.lib $(ADDITIONAL_LIBS)

# Not a single-corner issue here: one typ corner for all the reports.
export TNS_END_PERCENT = 100
export USE_FILL = 1
# keep every gamma-tally instance as placed in our netlist (no removal, resizing or swap)
export POST_SYNTH_TCL = $(GT_REPO)/flow/keep_gt.tcl
export PRE_CTS_TCL = $(GT_REPO)/flow/release_gt.tcl
# multi-row gamma-tally cells onto rows whose rails match theirs, held there (FIRM)
export PRE_DETAIL_PLACE_TCL = $(GT_REPO)/flow/rows_gt.tcl
export POST_CTS_TCL = $(GT_REPO)/flow/keep_gt.tcl
