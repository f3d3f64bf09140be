* conversion_control: SAR logic in d_cosim between transistor inverters
.subckt conversion_control CK RST_N CMP0 CMP1 SEL0 SEL1 CMPEN0 CMPEN1 UP0_6 UP0_5 UP0_4 UP0_3
+ UP0_2 UP0_1 UP0_0 DN0_6 DN0_5 DN0_4 DN0_3 DN0_2 DN0_1 DN0_0 UP1_6 UP1_5 UP1_4 UP1_3 UP1_2
+ UP1_1 UP1_0 DN1_6 DN1_5 DN1_4 DN1_3 DN1_2 DN1_1 DN1_0 D7 D6 D5 D4 D3 D2 D1 D0 VALID CHAN VDD
+ VSS

* input inverters
* Wn 0.3 um / Wp 0.6 um at L 0.13 um load each driving net like one small gate (about 1 fF).
* CK is the exception: the routed logic's clock root is an inv_16, 43.5 fF of input at the typical
* Liberty, behind 8.8 fF of wire from the port, so its inverter has that input (8.5/17 um, 44 fF in
* a charge measurement at typical) and the wire sits on CK.
Xni_ck ck_b CK VSS VSS sg13_lv_nmos w=8.5u l=0.13u ng=2 as=1.62p ad=2.89p ps=9.26u pd=18.36u
Xpi_ck ck_b CK VDD VDD sg13_lv_pmos w=17u l=0.13u ng=4 as=3.23p ad=4.5p ps=20.2u pd=30u
Cw_ck_root CK VSS 8.8f
Xni_rst_n rst_n_b RST_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xpi_rst_n rst_n_b RST_N VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xni_cmp0 cmp0_b CMP0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xpi_cmp0 cmp0_b CMP0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xni_cmp1 cmp1_b CMP1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xpi_cmp1 cmp1_b CMP1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* routed logic on CMP0 and CMP1
* The capture gates that the routed logic puts on each port (eight nand2 inputs, typical Liberty,
* less the inverter's own gate) and the port's wire inside the logic, from the flow's SPEF.
Cpin_cmp0 CMP0 VSS 22.4f
Cw_cmp0_route CMP0 VSS 18.1f
Cpin_cmp1 CMP1 VSS 27.9f
Cw_cmp1_route CMP1 VSS 23.6f

* wire estimates
Cw_ck ck_b VSS 0.5f
Cw_rst_n rst_n_b VSS 0.5f
Cw_cmp0 cmp0_b VSS 0.5f
Cw_cmp1 cmp1_b VSS 0.5f

* logic
* The inverted nets enter and leave the logic through ~, so the logic itself works in port
* polarity and its reset state (every d_cosim output ZERO) gives low ports from the start.
* The clock and reset bridges take 1 ps and the output bridge a 20 ps ramp, so CK to an output is
* logic_delay plus two inverters.
Ain_bridge [ck_b rst_n_b] [ck_d rst_n_d] input_bridge
Acapture_bridge [cmp0_b cmp1_b] [cmp0_d cmp1_d] capture_bridge
Alogic [~ck_d ~rst_n_d ~cmp0_d ~cmp1_d]
+ [~sel0_d ~sel1_d ~cmpen0_d ~cmpen1_d ~up0_6_d ~up0_5_d ~up0_4_d ~up0_3_d ~up0_2_d ~up0_1_d
+ ~up0_0_d ~dn0_6_d ~dn0_5_d ~dn0_4_d ~dn0_3_d ~dn0_2_d ~dn0_1_d ~dn0_0_d ~up1_6_d ~up1_5_d
+ ~up1_4_d ~up1_3_d ~up1_2_d ~up1_1_d ~up1_0_d ~dn1_6_d ~dn1_5_d ~dn1_4_d ~dn1_3_d ~dn1_2_d
+ ~dn1_1_d ~dn1_0_d ~d7_d ~d6_d ~d5_d ~d4_d ~d3_d ~d2_d ~d1_d ~d0_d ~valid_d ~chan_d] logic_model
Aout_bridge [sel0_d sel1_d cmpen0_d cmpen1_d up0_6_d up0_5_d up0_4_d up0_3_d up0_2_d up0_1_d
+ up0_0_d dn0_6_d dn0_5_d dn0_4_d dn0_3_d dn0_2_d dn0_1_d dn0_0_d up1_6_d up1_5_d up1_4_d
+ up1_3_d up1_2_d up1_1_d up1_0_d dn1_6_d dn1_5_d dn1_4_d dn1_3_d dn1_2_d dn1_1_d dn1_0_d d7_d
+ d6_d d5_d d4_d d3_d d2_d d1_d d0_d valid_d chan_d]
+ [sel0_b sel1_b cmpen0_b cmpen1_b up0_6_b up0_5_b up0_4_b up0_3_b up0_2_b up0_1_b up0_0_b
+ dn0_6_b dn0_5_b dn0_4_b dn0_3_b dn0_2_b dn0_1_b dn0_0_b up1_6_b up1_5_b up1_4_b up1_3_b
+ up1_2_b up1_1_b up1_0_b dn1_6_b dn1_5_b dn1_4_b dn1_3_b dn1_2_b dn1_1_b dn1_0_b d7_b d6_b d5_b
+ d4_b d3_b d2_b d1_b d0_b valid_b chan_b] output_bridge

.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* CMP capture
* The flow times CMP0 and CMP1 as arriving 1.2 ns after CK falls at 53 % duty, which leaves the routed
* logic capture_margin before the next CK rise for its clock tree and setup. The decisions are
* delayed by that margin here, so one that the routed logic could not take is late in the run too.
.param capture_margin={0.47 * 3.333n - 1.2n}
.model capture_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay={capture_margin}
+ fall_delay={capture_margin}
.model logic_model d_cosim simulation="$ROOT/build/rtl/conversion_control.so" delay={logic_delay}
.model output_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p

* output inverters
* Wn 1 um / Wp 2 um, the inverter of the design tables, drives 20 fF in 54 ps at typical
* and 85 ps at slow_cold, well inside the 0.8 ns that the DAC lines get to settle.
Xno_sel0 SEL0 sel0_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xpo_sel0 SEL0 sel0_b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xno_sel1 SEL1 sel1_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xpo_sel1 SEL1 sel1_b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xno_cmpen0 CMPEN0 cmpen0_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xpo_cmpen0 CMPEN0 cmpen0_b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xno_cmpen1 CMPEN1 cmpen1_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xpo_cmpen1 CMPEN1 cmpen1_b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xno_up0_6 UP0_6 up0_6_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xpo_up0_6 UP0_6 up0_6_b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xno_up0_5 UP0_5 up0_5_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xpo_up0_5 UP0_5 up0_5_b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xno_up0_4 UP0_4 up0_4_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xpo_up0_4 UP0_4 up0_4_b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xno_up0_3 UP0_3 up0_3_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xpo_up0_3 UP0_3 up0_3_b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xno_up0_2 UP0_2 up0_2_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xpo_up0_2 UP0_2 up0_2_b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xno_up0_1 UP0_1 up0_1_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xpo_up0_1 UP0_1 up0_1_b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xno_up0_0 UP0_0 up0_0_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xpo_up0_0 UP0_0 up0_0_b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xno_dn0_6 DN0_6 dn0_6_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xpo_dn0_6 DN0_6 dn0_6_b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xno_dn0_5 DN0_5 dn0_5_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xpo_dn0_5 DN0_5 dn0_5_b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xno_dn0_4 DN0_4 dn0_4_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xpo_dn0_4 DN0_4 dn0_4_b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xno_dn0_3 DN0_3 dn0_3_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xpo_dn0_3 DN0_3 dn0_3_b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xno_dn0_2 DN0_2 dn0_2_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xpo_dn0_2 DN0_2 dn0_2_b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xno_dn0_1 DN0_1 dn0_1_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xpo_dn0_1 DN0_1 dn0_1_b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xno_dn0_0 DN0_0 dn0_0_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xpo_dn0_0 DN0_0 dn0_0_b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xno_up1_6 UP1_6 up1_6_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xpo_up1_6 UP1_6 up1_6_b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xno_up1_5 UP1_5 up1_5_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xpo_up1_5 UP1_5 up1_5_b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xno_up1_4 UP1_4 up1_4_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xpo_up1_4 UP1_4 up1_4_b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xno_up1_3 UP1_3 up1_3_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xpo_up1_3 UP1_3 up1_3_b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xno_up1_2 UP1_2 up1_2_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xpo_up1_2 UP1_2 up1_2_b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xno_up1_1 UP1_1 up1_1_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xpo_up1_1 UP1_1 up1_1_b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xno_up1_0 UP1_0 up1_0_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xpo_up1_0 UP1_0 up1_0_b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xno_dn1_6 DN1_6 dn1_6_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xpo_dn1_6 DN1_6 dn1_6_b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xno_dn1_5 DN1_5 dn1_5_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xpo_dn1_5 DN1_5 dn1_5_b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xno_dn1_4 DN1_4 dn1_4_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xpo_dn1_4 DN1_4 dn1_4_b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xno_dn1_3 DN1_3 dn1_3_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xpo_dn1_3 DN1_3 dn1_3_b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xno_dn1_2 DN1_2 dn1_2_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xpo_dn1_2 DN1_2 dn1_2_b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xno_dn1_1 DN1_1 dn1_1_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xpo_dn1_1 DN1_1 dn1_1_b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xno_dn1_0 DN1_0 dn1_0_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xpo_dn1_0 DN1_0 dn1_0_b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xno_d7 D7 d7_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xpo_d7 D7 d7_b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xno_d6 D6 d6_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xpo_d6 D6 d6_b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xno_d5 D5 d5_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xpo_d5 D5 d5_b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xno_d4 D4 d4_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xpo_d4 D4 d4_b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xno_d3 D3 d3_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xpo_d3 D3 d3_b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xno_d2 D2 d2_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xpo_d2 D2 d2_b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xno_d1 D1 d1_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xpo_d1 D1 d1_b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xno_d0 D0 d0_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xpo_d0 D0 d0_b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xno_valid VALID valid_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xpo_valid VALID valid_b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xno_chan CHAN chan_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xpo_chan CHAN chan_b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends conversion_control
