# ORFS POST_SYNTH hook (flow/common.mk): every gamma-tally instance is "do not touch", so
# that the flow neither removes (remove_buffers took gt_ckbuf_4 out of the every-cell
# block) nor resizes or swaps the cells under test. Kit cells stay free.
set n 0
foreach inst [[ord::get_db_block] getInsts] {
  if {[string match gt_* [[$inst getMaster] getName]]} {
    $inst setDoNotTouch 1
    incr n
  }
}
puts "keep_gt: $n gamma-tally instance(s) set do-not-touch"
