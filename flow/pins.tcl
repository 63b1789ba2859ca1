# Logic top pins

# The receiver lies west of this block, so every pin is on the west edge on
# metal3, from clk at the north down to addr[0]. The pitch is four metal3
# tracks, which leaves room for a via on each track joined to a pin.
set pin_names {
  clk enable bias_en precharge track clk_en rx_data rst_n listen wake_ack
  ready idle wake_cpu cmd_valid
  {cmd[7]} {cmd[6]} {cmd[5]} {cmd[4]} {cmd[3]} {cmd[2]} {cmd[1]} {cmd[0]}
  {addr[7]} {addr[6]} {addr[5]} {addr[4]} {addr[3]} {addr[2]} {addr[1]} {addr[0]}
}
set pin_pitch 2.72
set pin_length 1.0
set pin_width 0.3
set track_offset 0.34
set track_pitch 0.68

# centre the column on the die, its top pin on a metal3 track
set block [ord::get_db_block]
set die [$block getDieArea]
set die_centre [expr { ([$die yMin] + [$die yMax]) / 2.0 / [$block getDbUnitsPerMicron] }]
set span [expr { ([llength $pin_names] - 1) * $pin_pitch }]
set track [expr { round(($die_centre + $span / 2.0 - $track_offset) / $track_pitch) }]
set pin_top [expr { $track_offset + $track * $track_pitch }]

# check the list against the design
set ports [lsort [lmap bterm [$block getBTerms] {
  set type [$bterm getSigType]
  if { $type eq "POWER" || $type eq "GROUND" } { continue }
  $bterm getName
}]]
if { $ports ne [lsort $pin_names] } {
  utl::error FLW 1 "pin list differs from the design's ports: $ports"
}

# place each pin on a metal3 track
set index 0
foreach name $pin_names {
  set y [expr { $pin_top - $index * $pin_pitch }]
  place_pin -pin_name $name -layer met3 -location [list 0 $y] \
    -pin_size [list $pin_length $pin_width] -force_to_die_boundary
  incr index
}
