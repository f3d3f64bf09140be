# Conversion logic at 300 MHz against the analog blocks around it

# ORFS reads the synthesis period from a line of exactly this form.
set clk_period 3.333
create_clock -name CK -period $clk_period [get_ports CK]
set_input_transition 0.08 [get_ports CK]

# 5 % derate on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# pin drivers and loads
# 10 fF covers the DAC's largest switch driver (about 3 um of gate) and its wire.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {RST_N CMP0 CMP1}]
set_load 0.010 [all_outputs]
set_max_fanout 8 [current_design]

# outputs
# Every output must settle within logic_delay of CK rising (0.70 ns at the slow corners).
# A -min of zero only keeps outputs from moving ahead of the CK edge that starts their cycle.
# CMPEN gates the low phase of CK in the clock driver and SEL is taken on a falling edge,
# so any change after the rising edge is safe for both.
set logic_delay 0.70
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
