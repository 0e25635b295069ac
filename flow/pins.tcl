# loopctl pin sides

proc bus_bits { name width } {
  set bits {}
  for { set bit 0 } { $bit < $width } { incr bit } {
    lappend bits "$name\[$bit\]"
  }
  return $bits
}

# comparator, clock and control on the left
set_io_pin_constraint -region left:* -pin_names {clk rst_n pd cmp}

# DAC steering along the top
set_io_pin_constraint -region top:* -group -order \
  -pin_names [concat [bus_bits sel 31] dac_fast]

# front-end switches along the bottom
set_io_pin_constraint -region bottom:* -pin_names {chop int_rst cmp_en}

# readout on the right
set_io_pin_constraint -region right:* -pin_names [concat \
  [bus_bits code 5] [bus_bits out_acc 8] [bus_bits offset_code 5] captured ovr]
