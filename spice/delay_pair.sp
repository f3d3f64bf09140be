* delay_pair: both channels' skew-trim lines from one clock trunk

.subckt delay_pair IN OUT0 OUT1 CODE0_5 CODE0_4 CODE0_3 CODE0_2 CODE0_1 CODE0_0
+ CODE1_5 CODE1_4 CODE1_3 CODE1_2 CODE1_1 CODE1_0 RANGE VDD VSS

X0 IN OUT0 CODE0_5 CODE0_4 CODE0_3 CODE0_2 CODE0_1 CODE0_0 RANGE VDD VSS delay_line
X1 IN OUT1 CODE1_5 CODE1_4 CODE1_3 CODE1_2 CODE1_1 CODE1_0 RANGE VDD VSS delay_line

.ends delay_pair
