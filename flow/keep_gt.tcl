# ORFS hooks (flow/common.mk): every gamma-tally instance is "do not touch" from the
# netlist read (POST_SYNTH) to CTS, and again after CTS (POST_CTS), so that the flow neither
# removes (remove_buffers took gt_ckbuf_4 out of the every-cell block) nor resizes or swaps
# the cells under test. CTS itself must reconnect the flops' clock pins, so PRE_CTS runs
# this with GT_KEEP=0 (flow/release_gt.tcl). Kit cells stay free.
if {![info exists gt_keep]} { set gt_keep 1 }
# supplies first: the platform's global_connect (PDN step) skips do-not-touch instances,
# which left our cells' VDD/VSS unconnected in the netlist (LVS: _unconnected_ nets)
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
set n 0
foreach inst [[ord::get_db_block] getInsts] {
  if {[string match gt_* [[$inst getMaster] getName]]} {
    $inst setDoNotTouch $gt_keep
    incr n
  }
}
puts "keep_gt: $n gamma-tally instance(s) do-not-touch = $gt_keep"
