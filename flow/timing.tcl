# Worst setup and hold slack of the routed logic at one Liberty corner

read_db $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIBERTY)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)

# An unconstrained endpoint or a loop would hide a path, so it fails the run.
set check_file $::env(FLOW_REPORTS)/check_setup.rpt
check_setup -verbose > $check_file
if { [file size $check_file] > 0 } {
  error "check_setup found problems, see $check_file"
}

report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} \
  > $::env(FLOW_REPORTS)/setup.rpt
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} \
  > $::env(FLOW_REPORTS)/hold.rpt
report_check_types -violators -max_slew -max_capacitance -max_fanout \
  > $::env(FLOW_REPORTS)/electrical.rpt

foreach {figure min_max} {setup_slack_ns max hold_slack_ns min} {
  set slack [sta::format_time [sta::worst_slack_cmd $min_max] 4]
  if { ![string is double -strict $slack] || abs($slack) > 1000 } {
    error "no timed path for $figure"
  }
  puts "$figure = $slack"
}
