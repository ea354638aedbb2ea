# the core is one kite_site row as long as the instances end to end
set row_width 0
foreach inst [[ord::get_db_block] getInsts] {
  set master [$inst getMaster]
  set site [$master getSite]
  if { $site == "NULL" || [$site getName] != $::env(PLACE_SITE) } {
    utl::error FLW 901 "[$inst getName] ([$master getName]) is no cell of $::env(PLACE_SITE)"
  }
  # eliminate_dead_logic would remove a cell with no output
  $inst setDoNotTouch 1
  set row_width [expr { $row_width + [$master getWidth] }]
  set site_width [$site getWidth]
  set row_height [$site getHeight]
}
if { $row_width == 0 } {
  utl::error FLW 902 "the strip holds no instance"
}

# initialize_floorplan snaps the core's corner to the site, so the margin is rounded up to whole sites
set margin [ord::microns_to_dbu $::env(STRIP_MARGIN)]
set margin_x [expr { int(ceil(double($margin) / $site_width)) * $site_width }]
set margin_y [expr { int(ceil(double($margin) / $row_height)) * $row_height }]
set core [list $margin_x $margin_y [expr { $margin_x + $row_width }] [expr { $margin_y + $row_height }]]
set die [list 0 0 [expr { 2 * $margin_x + $row_width }] [expr { 2 * $margin_y + $row_height }]]
set ::env(CORE_AREA) [lmap value $core { ord::dbu_to_microns $value }]
set ::env(DIE_AREA) [lmap value $die { ord::dbu_to_microns $value }]
