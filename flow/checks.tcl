# Routing, antenna and connection faults of the routed logic

read_db $::env(FLOW_ODB)

set drc_file $::env(FLOW_REPORTS)/drc.rpt
drt::check_drc -output_file $drc_file
if { ![file exists $drc_file] } {
  error "the DRC check wrote no report"
}
set channel [open $drc_file]
set drc [regexp -all -line {^\s*violation type:} [read $channel]]
close $channel

check_antennas -report_file $::env(FLOW_REPORTS)/antenna.rpt
set antenna [ant::antenna_violation_count]

# A signal net with two or more pins and no wire is unrouted.
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if { [$net getSigType] in {POWER GROUND} } {
    continue
  }
  set pins [expr { [llength [$net getITerms]] + [llength [$net getBTerms]] }]
  if { $pins >= 2 && [$net getWire] == "NULL" } {
    puts "unrouted net [$net getName]"
    incr unrouted
  }
}

puts "drc = $drc"
puts "antenna = $antenna"
puts "unrouted = $unrouted"
puts "violations = [expr { $drc + $antenna + $unrouted }]"
