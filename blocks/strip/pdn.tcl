# global connections
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
add_global_connection -net IOVDD -pin_pattern {^IOVDD$} -power
global_connect

# rails of the kite cells, from their LEF
set block [ord::get_db_block]
set tech [[ord::get_db] getTech]
set rails [dict create]
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  foreach mterm [$master getMTerms] {
    if { [$mterm getSigType] ni {POWER GROUND} } {
      continue
    }
    set found {}
    foreach mpin [$mterm getMPins] {
      foreach box [$mpin getGeometry] {
        if { [$box xMin] == 0 && [$box xMax] == [$master getWidth] } {
          lappend found [list [[$box getTechLayer] getName] [$box yMin] [$box yMax]]
        }
      }
    }
    set net [$mterm getName]
    set found [lsort $found]
    if { $found == {} } {
      utl::error FLW 905 "[$master getName] has no $net rail across its width"
    }
    if { [dict exists $rails $net] && [dict get $rails $net] != $found } {
      utl::error FLW 906 "[$master getName] draws its $net rail elsewhere than the other kite cells"
    }
    dict set rails $net $found
  }
}

# one strap on each rail, across the die, and the strap is the block's pin
# pdngen removes a strap that no via joins to the grid, so the straps are written to the database directly
set row [lindex [$block getRows] 0]
set row_y [lindex [$row getOrigin] 1]
set die [$block getDieArea]
foreach name [dict keys $rails] {
  set net [$block findNet $name]
  if { $net == "NULL" } {
    utl::error FLW 907 "global_connect made no net $name"
  }
  $net setSpecial
  set wire [odb::dbSWire_create $net ROUTED]
  set term [$block findBTerm $name]
  if { $term == "NULL" } {
    set term [odb::dbBTerm_create $net $name]
  }
  $term setSigType [$net getSigType]
  $term setIoType INOUT
  $term setSpecial
  foreach rail [dict get $rails $name] {
    lassign $rail layer low high
    set layer [$tech findLayer $layer]
    set bottom [expr { $row_y + $low }]
    set top [expr { $row_y + $high }]
    odb::dbSBox_create $wire $layer [$die xMin] $bottom [$die xMax] $top STRIPE
    set pin [odb::dbBPin_create $term]
    odb::dbBox_create $pin $layer [$die xMin] $bottom [$die xMax] $top
    $pin setPlacementStatus FIRM
  }
}
