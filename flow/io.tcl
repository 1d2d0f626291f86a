# Each channel's ports to the analog core together on its own side of the block, so that the
# channel's loop cells are placed beside them and the comparator outputs carry little wire
foreach {channel edge} {A left B right} {
  set pins [list OUT${channel}_P OUT${channel}_N CLKC_${channel} DONE_${channel}]
  foreach side {P N} {
    for {set bit 6} {$bit >= 0} {incr bit -1} {
      lappend pins "D${channel}_${side}\[$bit\]"
    }
  }
  set_io_pin_constraint -region $edge:* -group -order -pin_names $pins
}
