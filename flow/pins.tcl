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
set pin_top 99.62
set pin_length 1.0
set pin_width 0.3

# check the list against the design
set ports [lsort [lmap bterm [[ord::get_db_block] getBTerms] {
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
