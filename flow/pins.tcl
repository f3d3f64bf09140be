# Pin sides from the IP floorplan
# Channel 0's array, switch-driver column, clock driver and comparator lie to the left of the logic
# and channel 1's to the right. The comparator and clock driver sit at the array's top corner, so
# their pins take the upper part of the edge. The delay pair and the receiver are above the logic.

proc bus { name width } {
  set pins {}
  for { set bit 0 } { $bit < $width } { incr bit } {
    lappend pins "$name\[$bit\]"
  }
  return $pins
}

foreach { channel side } { 0 left 1 right } {
  set_io_pin_constraint -pin_names [concat [bus UP$channel 7] [bus DN$channel 7]] -region $side:*
  set_io_pin_constraint -pin_names [list CMP$channel SEL$channel CMPEN$channel] -region $side:90-135
}
set_io_pin_constraint -pin_names CK -region top:*
set_io_pin_constraint -pin_names [concat RST_N [bus D 8] VALID CHAN] -region bottom:*
