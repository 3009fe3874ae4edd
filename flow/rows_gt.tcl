# ORFS hook PRE_DETAIL_PLACE (flow/common.mk): every multi-row gamma-tally instance goes onto
# a row whose supply rails match its own, and stays there (FIRM) for the rest of the flow.
#
# OpenROAD's detailed placement legalizes a multi-row cell onto any row and takes the row's
# orientation: the double-height gt_cfglatd_1 (VSS-VDD-VSS) landed on an FS row, its VSS
# rails on VDD (PSM-0069 in ORFS's final report). The rails come from the LEFs: a cell's
# bottom and top supply pin (the pin whose shape covers its bottom / top edge), a row's from
# the kit's sg13g2_fill_1 (an N row has the filler's bottom pin at its bottom, an FS row its
# top pin). A cell goes N on an N row whose bottom rail is the cell's bottom pin, or FS on
# an FS row whose bottom rail is the cell's top pin; of those, the row and site nearest its
# global-placement position where it overlaps no fixed instance. gamma_tally.signoff checks
# every instance's rails again on the final DEF (rail_misplaced).

proc gt_edge_pins { master } {
  # {bottom top}: the supply pin whose Metal shape covers y = 0 and y = height (N orientation)
  set h [$master getHeight]
  set bottom ""
  set top ""
  foreach mterm [$master getMTerms] {
    if {[lsearch {POWER GROUND} [$mterm getSigType]] < 0} { continue }
    foreach mpin [$mterm getMPins] {
      foreach box [$mpin getGeometry] {
        if {[$box yMin] <= 0 && [$box yMax] >= 0} { set bottom [$mterm getName] }
        if {[$box yMin] <= $h && [$box yMax] >= $h} { set top [$mterm getName] }
      }
    }
  }
  return [list $bottom $top]
}

proc gt_overlaps_fixed { block inst x y w h } {
  foreach other [$block getInsts] {
    if {$other == $inst || ![$other isFixed]} { continue }
    set b [$other getBBox]
    if {$x < [$b xMax] && [$b xMin] < $x + $w && $y < [$b yMax] && [$b yMin] < $y + $h} { return 1 }
  }
  return 0
}

proc gt_place_multirow { } {
  set block [ord::get_db_block]
  set fill [[ord::get_db] findMaster sg13g2_fill_1]
  if {$fill == "NULL"} { utl::error FLW 9501 "rows_gt: the kit's sg13g2_fill_1 is not loaded" }
  lassign [gt_edge_pins $fill] n_bottom n_top
  set rows [lsort -command {apply {{a b} {expr {[lindex [$a getOrigin] 1] - [lindex [$b getOrigin] 1]}}}} [$block getRows]]
  set row_h [[[lindex $rows 0] getSite] getHeight]
  set n 0
  foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {![string match gt_* [$master getName]] || [$master getHeight] <= $row_h} { continue }
    set span [expr {[$master getHeight] / $row_h}]
    lassign [gt_edge_pins $master] c_bottom c_top
    lassign [$inst getLocation] x0 y0
    set w [$master getWidth]
    set best {}
    for {set i 0} {$i + $span <= [llength $rows]} {incr i} {
      set row [lindex $rows $i]
      lassign [$row getOrigin] rx ry
      if {[$row getOrient] == "R0" && $c_bottom == $n_bottom} {
        set orient R0
      } elseif {[$row getOrient] == "MX" && $c_top == $n_top} {
        set orient MX
      } else {
        continue
      }
      set sw [[$row getSite] getWidth]
      set last [expr {$rx + [$row getSiteCount] * $sw - $w}]
      set x [expr {$rx + round(double($x0 - $rx) / $sw) * $sw}]
      set x [expr {max($rx, min($x, $last - ($last - $rx) % $sw))}]
      lappend best [list [expr {abs($ry - $y0) + abs($x - $x0)}] $x $ry $orient [$row getName]]
    }
    set placed 0
    foreach cand [lsort -integer -index 0 $best] {
      lassign $cand _d x y orient rname
      if {[gt_overlaps_fixed $block $inst $x $y $w [$master getHeight]]} { continue }
      $inst setOrient $orient
      $inst setLocation $x $y
      $inst setPlacementStatus FIRM
      puts "rows_gt: [$inst getName] ([$master getName], rails $c_bottom-$c_top) on $rname at ($x $y) $orient, FIRM"
      set placed 1
      incr n
      break
    }
    if {!$placed} {
      utl::error FLW 9502 "rows_gt: no row with matching rails for [$inst getName] ([$master getName])"
    }
  }
  puts "rows_gt: $n multi-row gamma-tally instance(s) placed on rows with matching rails"
}

gt_place_multirow
