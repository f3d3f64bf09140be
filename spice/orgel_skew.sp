* orgel_skew: two-way interleaved 8-bit SAR ADC, top level
.subckt orgel_skew VDD VSS CLKP CLKN VINP VINN REFP REFN CM RST_N RANGE
+ CODE0_5 CODE0_4 CODE0_3 CODE0_2 CODE0_1 CODE0_0
+ CODE1_5 CODE1_4 CODE1_3 CODE1_2 CODE1_1 CODE1_0
+ OFS0_4 OFS0_3 OFS0_2 OFS0_1 OFS0_0
+ OFS1_4 OFS1_3 OFS1_2 OFS1_1 OFS1_0
+ D7 D6 D5 D4 D3 D2 D1 D0 VALID CHAN

* clock
Xreceiver CLKP CLKN CK VDD VSS clock_receiver
Xlines CK CKD0 CKD1
+ CODE0_5 CODE0_4 CODE0_3 CODE0_2 CODE0_1 CODE0_0
+ CODE1_5 CODE1_4 CODE1_3 CODE1_2 CODE1_1 CODE1_0
+ RANGE VDD VSS delay_pair

* channels
Xch0 CKD0 CK SEL0 CMPEN0 VINP VINN
+ UP0_6 UP0_5 UP0_4 UP0_3 UP0_2 UP0_1 UP0_0
+ DN0_6 DN0_5 DN0_4 DN0_3 DN0_2 DN0_1 DN0_0
+ OFS0_4 OFS0_3 OFS0_2 OFS0_1 OFS0_0
+ REFP REFN CM CMP0 VDD VSS channel
Xch1 CKD1 CK SEL1 CMPEN1 VINP VINN
+ UP1_6 UP1_5 UP1_4 UP1_3 UP1_2 UP1_1 UP1_0
+ DN1_6 DN1_5 DN1_4 DN1_3 DN1_2 DN1_1 DN1_0
+ OFS1_4 OFS1_3 OFS1_2 OFS1_1 OFS1_0
+ REFP REFN CM CMP1 VDD VSS channel

* conversion control
Xlogic CK RST_N CMP0 CMP1 SEL0 SEL1 CMPEN0 CMPEN1
+ UP0_6 UP0_5 UP0_4 UP0_3 UP0_2 UP0_1 UP0_0
+ DN0_6 DN0_5 DN0_4 DN0_3 DN0_2 DN0_1 DN0_0
+ UP1_6 UP1_5 UP1_4 UP1_3 UP1_2 UP1_1 UP1_0
+ DN1_6 DN1_5 DN1_4 DN1_3 DN1_2 DN1_1 DN1_0
+ D7 D6 D5 D4 D3 D2 D1 D0 VALID CHAN VDD VSS conversion_control

* wire estimates from the floorplan
* Lengths are the routes of the IP's floorplan, at the stock flow's layer capacitance for ihp-sg13g2
* (Metal2 0.169, Metal3 0.183, Metal5 0.0857 fF/um).
* CK runs 300 um of Metal5 from the receiver to the pair, the logic and both clock drivers
Cw_ck CK VSS 26f
Cw_ckd0 CKD0 VSS 4.6f
Cw_ckd1 CKD1 VSS 4.6f
* input trunk, 400 um of Metal3 to both channels
Cw_vinp VINP VSS 73f
Cw_vinn VINN VSS 73f
* comparator to logic pin, 30 um of Metal2
Cw_cmp0 CMP0 VSS 5.1f
Cw_cmp1 CMP1 VSS 5.1f
* logic pins to the clock drivers, 30 um of Metal2
Cw_sel0 SEL0 VSS 5.1f
Cw_sel1 SEL1 VSS 5.1f
Cw_cmpen0 CMPEN0 VSS 5.1f
Cw_cmpen1 CMPEN1 VSS 5.1f
* logic pins to the switch-driver columns, 60 um of Metal2 to the farthest driver
Cw_up0_6 UP0_6 VSS 10.1f
Cw_up0_5 UP0_5 VSS 10.1f
Cw_up0_4 UP0_4 VSS 10.1f
Cw_up0_3 UP0_3 VSS 10.1f
Cw_up0_2 UP0_2 VSS 10.1f
Cw_up0_1 UP0_1 VSS 10.1f
Cw_up0_0 UP0_0 VSS 10.1f
Cw_dn0_6 DN0_6 VSS 10.1f
Cw_dn0_5 DN0_5 VSS 10.1f
Cw_dn0_4 DN0_4 VSS 10.1f
Cw_dn0_3 DN0_3 VSS 10.1f
Cw_dn0_2 DN0_2 VSS 10.1f
Cw_dn0_1 DN0_1 VSS 10.1f
Cw_dn0_0 DN0_0 VSS 10.1f
Cw_up1_6 UP1_6 VSS 10.1f
Cw_up1_5 UP1_5 VSS 10.1f
Cw_up1_4 UP1_4 VSS 10.1f
Cw_up1_3 UP1_3 VSS 10.1f
Cw_up1_2 UP1_2 VSS 10.1f
Cw_up1_1 UP1_1 VSS 10.1f
Cw_up1_0 UP1_0 VSS 10.1f
Cw_dn1_6 DN1_6 VSS 10.1f
Cw_dn1_5 DN1_5 VSS 10.1f
Cw_dn1_4 DN1_4 VSS 10.1f
Cw_dn1_3 DN1_3 VSS 10.1f
Cw_dn1_2 DN1_2 VSS 10.1f
Cw_dn1_1 DN1_1 VSS 10.1f
Cw_dn1_0 DN1_0 VSS 10.1f
.ends orgel_skew
