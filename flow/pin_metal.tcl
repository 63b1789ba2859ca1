# Metal under the logic top pins

# draw metal3 over every signal pin
# The GDS writer puts a pin's own shape on the pin purpose alone, and the
# router's wire stops short of the die edge, so a track joined at the edge
# would meet no drawn metal. Each pin gets a wire of its own net over its
# whole rectangle, which is the shape the router already kept clear.
set block [ord::get_db_block]
set encoder [odb::dbWireEncoder]
foreach bterm [$block getBTerms] {
  set net [$bterm getNet]
  if { [$net getSigType] in {POWER GROUND} } {
    continue
  }
  set wire [$net getWire]
  if { $wire eq "NULL" } {
    utl::error FLW 2 "pin [$bterm getName] has no routed wire"
  }
  foreach bpin [$bterm getBPins] {
    foreach box [$bpin getBoxes] {
      set layer [$box getTechLayer]
      set width [expr { [$box yMax] - [$box yMin] }]
      if { $width != [$layer getWidth] || [$box xMax] - [$box xMin] <= $width } {
        utl::error FLW 3 "pin [$bterm getName] is not a horizontal wire of [$layer getName]'s width"
      }
      set y [expr { ([$box yMin] + [$box yMax]) / 2 }]
      $encoder append $wire
      $encoder newPath $layer ROUTED
      $encoder addPoint [expr { [$box xMin] + $width / 2 }] $y
      $encoder addPoint [expr { [$box xMax] - $width / 2 }] $y
      $encoder end
    }
  }
}
