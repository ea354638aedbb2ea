# place the instances end to end in order of their names, pad side down, and fix them
set block [ord::get_db_block]
set rows [$block getRows]
if { [llength $rows] != 1 } {
  utl::error FLW 903 "the strip needs one row of $::env(PLACE_SITE), and the floorplan has [llength $rows]"
}
set row [lindex $rows 0]
if { [$row getOrient] != "R0" } {
  utl::error FLW 904 "the strip's row is [$row getOrient], and the pad side must face down (R0)"
}
lassign [$row getOrigin] x y

set names {}
foreach inst [$block getInsts] {
  lappend names [$inst getName]
}

# die.tcl kept the instances from eliminate_dead_logic, and global_connect skips an instance marked so
foreach name [lsort $names] {
  set inst [$block findInst $name]
  $inst setDoNotTouch 0
  $inst setOrient R0
  $inst setLocation $x $y
  $inst setPlacementStatus FIRM
  set x [expr { $x + [[$inst getMaster] getWidth] }]
}
