# Power of the routed logic at the typical Liberty corner, from the gate-level activity

read_db $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIBERTY)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)
read_vcd -scope power_tb/dut $::env(FLOW_VCD)

set report_file $::env(FLOW_REPORTS)/power.rpt
report_power > $report_file
set channel [open $report_file]
set found [regexp -line {^Total\s+\S+\s+\S+\s+\S+\s+(\S+)} [read $channel] line total]
close $channel
if { !$found || ![string is double -strict $total] } {
  error "no total power in $report_file"
}
puts "power_mw = [format %.3f [expr { $total * 1e3 }]]"
