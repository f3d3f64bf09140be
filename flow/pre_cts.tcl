# Clock tree root
set_cts_config -root_buf sg13g2_buf_16

# CMP gates
# The gates on CMP0 and CMP1 are part of the comparator's load. Synthesis and the first repairs,
# which time without wires, leave them at the _2 size. They restart from the _1 size here, and the
# later repairs grow one only for a violation.
foreach port {CMP0 CMP1} {
  foreach pin [get_pins -of_objects [get_nets $port] -filter "direction == input"] {
    set cell [get_cells -of_objects $pin]
    replace_cell $cell [regsub {_[0-9]+$} [get_name [get_lib_cells -of_objects $cell]] _1]
  }
}

# Output registers
# Every output register is a _2 flip-flop. It reaches its port directly and its other loads through
# a buf_1, so the port's clock-to-output sees only the port's wire and load.
set isolated 0
foreach port [get_ports -filter "direction == output"] {
  set net [[ord::get_db_block] findNet [get_name $port]]
  set driver [get_pins -of_objects [get_nets [get_name $port]] -filter "direction == output"]
  set register [get_cells -of_objects $driver]
  replace_cell $register [regsub {_[0-9]+$} [get_name [get_lib_cells -of_objects $register]] _2]
  set loads {}
  foreach iterm [$net getITerms] {
    if { [$iterm isInputSignal] } {
      lappend loads [get_pins [$iterm getName]]
    }
  }
  if { [llength $loads] > 0 } {
    # Without names the insertion crashes in this OpenROAD build.
    insert_buffer -buffer_cell sg13g2_buf_1 -net [get_name $port] -load_pins $loads \
      -buffer_name port_isolation -net_name port_isolation_net
    incr isolated
  }
}
puts "isolated $isolated output ports"
