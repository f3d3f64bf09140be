# Conversion logic at 300 MHz against the analog blocks around it

# ORFS reads the synthesis period from a line of exactly this form.
set clk_period 3.333
create_clock -name CK -period $clk_period [get_ports CK]
set_input_transition 0.08 [get_ports CK]

# 5 % derate on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# pin drivers
# CMP0 and CMP1: the Liberty cell nearest the comparator's output stage
set_driving_cell -lib_cell sg13g2_inv_4 -pin Y [get_ports {CMP0 CMP1}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports RST_N]
set_max_fanout 8 [current_design]

# pin loads from the IP floorplan
# UPk and DNk carry group k's switch-driver input in spice/sampler_cdac.sp, the charge of a full
# swing over VDD at fast_cold (the largest of the four corners, flow/driver_loads.sp), and 60 um
# of Metal2 to the farthest driver. SEL and CMPEN each reach one 0.3/0.6 um inverter of
# spice/clock_driver.sp over 30 um of Metal2. D, VALID and CHAN go to the user.
set dac_route 0.0101
set clock_driver_route 0.0051
foreach { group input } { 6 0.0096 5 0.0061 4 0.0045 3 0.0041 2 0.0041 1 0.0041 0 0.0041 } {
  set_load [expr { $input + $dac_route }] \
    [get_ports [list "UP0\[$group\]" "DN0\[$group\]" "UP1\[$group\]" "DN1\[$group\]"]]
}
set_load [expr { 0.0019 + $clock_driver_route }] [get_ports {SEL0 SEL1 CMPEN0 CMPEN1}]
set_load 0.010 [get_ports {D[*] VALID CHAN}]

# outputs
# Every output must settle within logic_delay of CK rising, the transistor benches' budget of the
# corner: 0.70 ns at the slow Liberty and 0.25 ns at the fast one. timing.tcl times each Liberty
# with its own budget through FLOW_LOGIC_DELAY. One SDC serves both corners inside ORFS, so the
# flow's repairs work to 0.55 ns, which leaves the fast corner its 0.25 ns as cell delays scale.
# A -min of zero only keeps outputs from moving ahead of the CK edge that starts their cycle.
# CMPEN gates the low phase of CK in the clock driver and SEL is taken on a falling edge,
# so any change after the rising edge is safe for both.
if { [info exists ::env(FLOW_LOGIC_DELAY)] } {
  set logic_delay $::env(FLOW_LOGIC_DELAY)
} else {
  set logic_delay 0.55
}
set_output_delay -max [expr {$clk_period - $logic_delay}] -clock CK [all_outputs]
set_output_delay -min 0 -clock CK [all_outputs]

# comparator decisions
# The latest decision comes 1.2 ns after CK falls at 53 % duty cycle, the earliest
# 0.416 ns (fast_cold) after it falls at 47 %.
set_input_delay -max [expr {0.53 * $clk_period + 1.2}] -clock CK [get_ports {CMP0 CMP1}]
set_input_delay -min [expr {0.47 * $clk_period + 0.416}] -clock CK [get_ports {CMP0 CMP1}]

# reset
# RST_N is asynchronous and reaches only the release synchronizer, whose first stage may go
# metastable by design. We keep one period as a bound on its wire and drop its hold check.
set_input_delay 0 -clock CK [get_ports RST_N]
set_max_delay -ignore_clock_latency $clk_period -from [get_ports RST_N]
set_false_path -hold -from [get_ports RST_N]
