* bottom-plate sampler and CM-based binary capacitor DAC with offset trim

.subckt sampler_cdac VINP VINN PHI_S PHI_B UP6 UP5 UP4 UP3 UP2 UP1 UP0 DN6 DN5 DN4 DN3 DN2 DN1 DN0 OFS4 OFS3 OFS2 OFS1 OFS0 REFP REFN CM TOPP TOPN VDD VSS

* top-plate switches, the sampling instant
XMshort TOPP PHI_S TOPN VSS sg13_lv_nmos w=20u l=0.13u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u ; differential tracking path, about 25 ohm a side at 0.25 V
XMtopp TOPP PHI_S CM VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; sets the common mode only
XMtopn TOPN PHI_S CM VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* PHI_B buffers and the dummy CM phase
XMpbn PHI_BN PHI_B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMpbp PHI_BN PHI_B VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMpd1n PHI_BD PHI_BN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMpd1p PHI_BD PHI_BN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMpd2n DUMMY_CM PHI_BD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMpd2p DUMMY_CM PHI_BD VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* group 6, 64 units a side
* The CM switch opens before a reference switch closes, and closes only after it opened.
* Switch widths scale with the group. The drivers of groups 6 to 4 are sized for a 0.25 LSB
* settling within 0.74 ns at slow_cold with a logic output and its route on UP and DN, and the
* drivers of groups 3 to 0 stay at the minimum.
XMq6p1 Mq6_s1 UP6 VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; three in series, wide enough that PHI_B falling closes the CM switch early in the first bit cycle
XMq6p2 Mq6_s2 DN6 Mq6_s1 VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMq6p3 Q6 PHI_B Mq6_s2 VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMq6n1 Q6 UP6 VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u ; first stage after UP6: the CM switch opens through Q, NCM and CMG
XMq6n2 Q6 DN6 VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMq6n3 Q6 PHI_B VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMc6n1 NCM6 Q6 Mc6_s1 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc6n2 Mc6_s1 NUP6 Mc6_s2 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc6n3 Mc6_s2 NDN6 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc6p1 NCM6 Q6 VDD VDD sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u ; drives CMG's inverter and both stack tops
XMc6p2 NCM6 NUP6 VDD VDD sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMc6p3 NCM6 NDN6 VDD VDD sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMcd6n CMG6 NCM6 VSS VSS sg13_lv_nmos w=3.5u l=0.13u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u ; opens the 2 x 12 um CM switches
XMcd6p CMG6 NCM6 VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMu6n1 NUP6 NCM6 Mu6_s1 VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; NCM arrives last, so it switches the stack's top node
XMu6n2 Mu6_s1 PHI_BN Mu6_s2 VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMu6n3 Mu6_s2 UP6 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; UP6 arrives first, so its device is narrower
XMu6p1 NUP6 UP6 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; only releases the reference switch when the group is cleared
XMu6p2 NUP6 PHI_BN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMu6p3 NUP6 NCM6 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMud6n UPG6 NUP6 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMud6p UPG6 NUP6 VDD VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; closes the 2 x 12 um reference switches
XMd6n1 NDN6 NCM6 Md6_s1 VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMd6n2 Md6_s1 PHI_BN Md6_s2 VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMd6n3 Md6_s2 DN6 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMd6p1 NDN6 DN6 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMd6p2 NDN6 PHI_BN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMd6p3 NDN6 NCM6 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMdd6n DNG6 NDN6 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdd6p DNG6 NDN6 VDD VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMip6 BP6 PHI_B VINP VSS sg13_lv_nmos w=16u l=0.13u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; 0.25 um a unit, about 30 ohm for the whole side, for tau under 60 ps with the 50 ohm source
XMin6 BN6 PHI_B VINN VSS sg13_lv_nmos w=16u l=0.13u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMcp6 BP6 CMG6 CM VSS sg13_lv_nmos w=12u l=0.13u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u ; 0.1875 um a unit: a 64 LSB step settles to 0.25 LSB in 0.8 ns at ss, REFP being the weak end
XMcn6 BN6 CMG6 CM VSS sg13_lv_nmos w=12u l=0.13u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMup6 BP6 UPG6 REFP VSS sg13_lv_nmos w=12u l=0.13u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMun6 BN6 UPG6 REFN VSS sg13_lv_nmos w=12u l=0.13u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMdp6 BP6 DNG6 REFN VSS sg13_lv_nmos w=12u l=0.13u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMdn6 BN6 DNG6 REFP VSS sg13_lv_nmos w=12u l=0.13u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XCp6_0 TOPP BP6 cap_cmim w=1.3u l=1.3u ; 2.74 fF, so kT/C stays near 0.09 LSB at 85 C after the top-plate parasitics
XCp6_1 TOPP BP6 cap_cmim w=1.3u l=1.3u
XCp6_2 TOPP BP6 cap_cmim w=1.3u l=1.3u
XCp6_3 TOPP BP6 cap_cmim w=1.3u l=1.3u
XCp6_4 TOPP BP6 cap_cmim w=1.3u l=1.3u
XCp6_5 TOPP BP6 cap_cmim w=1.3u l=1.3u
XCp6_6 TOPP BP6 cap_cmim w=1.3u l=1.3u
XCp6_7 TOPP BP6 cap_cmim w=1.3u l=1.3u
XCp6_8 TOPP BP6 cap_cmim w=1.3u l=1.3u
XCp6_9 TOPP BP6 cap_cmim w=1.3u l=1.3u
XCp6_10 TOPP BP6 cap_cmim w=1.3u l=1.3u
XCp6_11 TOPP BP6 cap_cmim w=1.3u l=1.3u
XCp6_12 TOPP BP6 cap_cmim w=1.3u l=1.3u
XCp6_13 TOPP BP6 cap_cmim w=1.3u l=1.3u
XCp6_14 TOPP BP6 cap_cmim w=1.3u l=1.3u
XCp6_15 TOPP BP6 cap_cmim w=1.3u l=1.3u
XCp6_16 TOPP BP6 cap_cmim w=1.3u l=1.3u
XCp6_17 TOPP BP6 cap_cmim w=1.3u l=1.3u
XCp6_18 TOPP BP6 cap_cmim w=1.3u l=1.3u
XCp6_19 TOPP BP6 cap_cmim w=1.3u l=1.3u
XCp6_20 TOPP BP6 cap_cmim w=1.3u l=1.3u
XCp6_21 TOPP BP6 cap_cmim w=1.3u l=1.3u
XCp6_22 TOPP BP6 cap_cmim w=1.3u l=1.3u
XCp6_23 TOPP BP6 cap_cmim w=1.3u l=1.3u
XCp6_24 TOPP BP6 cap_cmim w=1.3u l=1.3u
XCp6_25 TOPP BP6 cap_cmim w=1.3u l=1.3u
XCp6_26 TOPP BP6 cap_cmim w=1.3u l=1.3u
XCp6_27 TOPP BP6 cap_cmim w=1.3u l=1.3u
XCp6_28 TOPP BP6 cap_cmim w=1.3u l=1.3u
XCp6_29 TOPP BP6 cap_cmim w=1.3u l=1.3u
XCp6_30 TOPP BP6 cap_cmim w=1.3u l=1.3u
XCp6_31 TOPP BP6 cap_cmim w=1.3u l=1.3u
XCp6_32 TOPP BP6 cap_cmim w=1.3u l=1.3u
XCp6_33 TOPP BP6 cap_cmim w=1.3u l=1.3u
XCp6_34 TOPP BP6 cap_cmim w=1.3u l=1.3u
XCp6_35 TOPP BP6 cap_cmim w=1.3u l=1.3u
XCp6_36 TOPP BP6 cap_cmim w=1.3u l=1.3u
XCp6_37 TOPP BP6 cap_cmim w=1.3u l=1.3u
XCp6_38 TOPP BP6 cap_cmim w=1.3u l=1.3u
XCp6_39 TOPP BP6 cap_cmim w=1.3u l=1.3u
XCp6_40 TOPP BP6 cap_cmim w=1.3u l=1.3u
XCp6_41 TOPP BP6 cap_cmim w=1.3u l=1.3u
XCp6_42 TOPP BP6 cap_cmim w=1.3u l=1.3u
XCp6_43 TOPP BP6 cap_cmim w=1.3u l=1.3u
XCp6_44 TOPP BP6 cap_cmim w=1.3u l=1.3u
XCp6_45 TOPP BP6 cap_cmim w=1.3u l=1.3u
XCp6_46 TOPP BP6 cap_cmim w=1.3u l=1.3u
XCp6_47 TOPP BP6 cap_cmim w=1.3u l=1.3u
XCp6_48 TOPP BP6 cap_cmim w=1.3u l=1.3u
XCp6_49 TOPP BP6 cap_cmim w=1.3u l=1.3u
XCp6_50 TOPP BP6 cap_cmim w=1.3u l=1.3u
XCp6_51 TOPP BP6 cap_cmim w=1.3u l=1.3u
XCp6_52 TOPP BP6 cap_cmim w=1.3u l=1.3u
XCp6_53 TOPP BP6 cap_cmim w=1.3u l=1.3u
XCp6_54 TOPP BP6 cap_cmim w=1.3u l=1.3u
XCp6_55 TOPP BP6 cap_cmim w=1.3u l=1.3u
XCp6_56 TOPP BP6 cap_cmim w=1.3u l=1.3u
XCp6_57 TOPP BP6 cap_cmim w=1.3u l=1.3u
XCp6_58 TOPP BP6 cap_cmim w=1.3u l=1.3u
XCp6_59 TOPP BP6 cap_cmim w=1.3u l=1.3u
XCp6_60 TOPP BP6 cap_cmim w=1.3u l=1.3u
XCp6_61 TOPP BP6 cap_cmim w=1.3u l=1.3u
XCp6_62 TOPP BP6 cap_cmim w=1.3u l=1.3u
XCp6_63 TOPP BP6 cap_cmim w=1.3u l=1.3u
XCn6_0 TOPN BN6 cap_cmim w=1.3u l=1.3u
XCn6_1 TOPN BN6 cap_cmim w=1.3u l=1.3u
XCn6_2 TOPN BN6 cap_cmim w=1.3u l=1.3u
XCn6_3 TOPN BN6 cap_cmim w=1.3u l=1.3u
XCn6_4 TOPN BN6 cap_cmim w=1.3u l=1.3u
XCn6_5 TOPN BN6 cap_cmim w=1.3u l=1.3u
XCn6_6 TOPN BN6 cap_cmim w=1.3u l=1.3u
XCn6_7 TOPN BN6 cap_cmim w=1.3u l=1.3u
XCn6_8 TOPN BN6 cap_cmim w=1.3u l=1.3u
XCn6_9 TOPN BN6 cap_cmim w=1.3u l=1.3u
XCn6_10 TOPN BN6 cap_cmim w=1.3u l=1.3u
XCn6_11 TOPN BN6 cap_cmim w=1.3u l=1.3u
XCn6_12 TOPN BN6 cap_cmim w=1.3u l=1.3u
XCn6_13 TOPN BN6 cap_cmim w=1.3u l=1.3u
XCn6_14 TOPN BN6 cap_cmim w=1.3u l=1.3u
XCn6_15 TOPN BN6 cap_cmim w=1.3u l=1.3u
XCn6_16 TOPN BN6 cap_cmim w=1.3u l=1.3u
XCn6_17 TOPN BN6 cap_cmim w=1.3u l=1.3u
XCn6_18 TOPN BN6 cap_cmim w=1.3u l=1.3u
XCn6_19 TOPN BN6 cap_cmim w=1.3u l=1.3u
XCn6_20 TOPN BN6 cap_cmim w=1.3u l=1.3u
XCn6_21 TOPN BN6 cap_cmim w=1.3u l=1.3u
XCn6_22 TOPN BN6 cap_cmim w=1.3u l=1.3u
XCn6_23 TOPN BN6 cap_cmim w=1.3u l=1.3u
XCn6_24 TOPN BN6 cap_cmim w=1.3u l=1.3u
XCn6_25 TOPN BN6 cap_cmim w=1.3u l=1.3u
XCn6_26 TOPN BN6 cap_cmim w=1.3u l=1.3u
XCn6_27 TOPN BN6 cap_cmim w=1.3u l=1.3u
XCn6_28 TOPN BN6 cap_cmim w=1.3u l=1.3u
XCn6_29 TOPN BN6 cap_cmim w=1.3u l=1.3u
XCn6_30 TOPN BN6 cap_cmim w=1.3u l=1.3u
XCn6_31 TOPN BN6 cap_cmim w=1.3u l=1.3u
XCn6_32 TOPN BN6 cap_cmim w=1.3u l=1.3u
XCn6_33 TOPN BN6 cap_cmim w=1.3u l=1.3u
XCn6_34 TOPN BN6 cap_cmim w=1.3u l=1.3u
XCn6_35 TOPN BN6 cap_cmim w=1.3u l=1.3u
XCn6_36 TOPN BN6 cap_cmim w=1.3u l=1.3u
XCn6_37 TOPN BN6 cap_cmim w=1.3u l=1.3u
XCn6_38 TOPN BN6 cap_cmim w=1.3u l=1.3u
XCn6_39 TOPN BN6 cap_cmim w=1.3u l=1.3u
XCn6_40 TOPN BN6 cap_cmim w=1.3u l=1.3u
XCn6_41 TOPN BN6 cap_cmim w=1.3u l=1.3u
XCn6_42 TOPN BN6 cap_cmim w=1.3u l=1.3u
XCn6_43 TOPN BN6 cap_cmim w=1.3u l=1.3u
XCn6_44 TOPN BN6 cap_cmim w=1.3u l=1.3u
XCn6_45 TOPN BN6 cap_cmim w=1.3u l=1.3u
XCn6_46 TOPN BN6 cap_cmim w=1.3u l=1.3u
XCn6_47 TOPN BN6 cap_cmim w=1.3u l=1.3u
XCn6_48 TOPN BN6 cap_cmim w=1.3u l=1.3u
XCn6_49 TOPN BN6 cap_cmim w=1.3u l=1.3u
XCn6_50 TOPN BN6 cap_cmim w=1.3u l=1.3u
XCn6_51 TOPN BN6 cap_cmim w=1.3u l=1.3u
XCn6_52 TOPN BN6 cap_cmim w=1.3u l=1.3u
XCn6_53 TOPN BN6 cap_cmim w=1.3u l=1.3u
XCn6_54 TOPN BN6 cap_cmim w=1.3u l=1.3u
XCn6_55 TOPN BN6 cap_cmim w=1.3u l=1.3u
XCn6_56 TOPN BN6 cap_cmim w=1.3u l=1.3u
XCn6_57 TOPN BN6 cap_cmim w=1.3u l=1.3u
XCn6_58 TOPN BN6 cap_cmim w=1.3u l=1.3u
XCn6_59 TOPN BN6 cap_cmim w=1.3u l=1.3u
XCn6_60 TOPN BN6 cap_cmim w=1.3u l=1.3u
XCn6_61 TOPN BN6 cap_cmim w=1.3u l=1.3u
XCn6_62 TOPN BN6 cap_cmim w=1.3u l=1.3u
XCn6_63 TOPN BN6 cap_cmim w=1.3u l=1.3u

* group 5, 32 units a side
XMq5p1 Mq5_s1 UP5 VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMq5p2 Mq5_s2 DN5 Mq5_s1 VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMq5p3 Q5 PHI_B Mq5_s2 VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMq5n1 Q5 UP5 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMq5n2 Q5 DN5 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMq5n3 Q5 PHI_B VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMc5n1 NCM5 Q5 Mc5_s1 VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMc5n2 Mc5_s1 NUP5 Mc5_s2 VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMc5n3 Mc5_s2 NDN5 VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMc5p1 NCM5 Q5 VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMc5p2 NCM5 NUP5 VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMc5p3 NCM5 NDN5 VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMcd5n CMG5 NCM5 VSS VSS sg13_lv_nmos w=2.2u l=0.13u ng=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u
XMcd5p CMG5 NCM5 VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMu5n1 NUP5 NCM5 Mu5_s1 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMu5n2 Mu5_s1 PHI_BN Mu5_s2 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMu5n3 Mu5_s2 UP5 VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMu5p1 NUP5 UP5 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMu5p2 NUP5 PHI_BN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMu5p3 NUP5 NCM5 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMud5n UPG5 NUP5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMud5p UPG5 NUP5 VDD VDD sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMd5n1 NDN5 NCM5 Md5_s1 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMd5n2 Md5_s1 PHI_BN Md5_s2 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMd5n3 Md5_s2 DN5 VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMd5p1 NDN5 DN5 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMd5p2 NDN5 PHI_BN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMd5p3 NDN5 NCM5 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdd5n DNG5 NDN5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMdd5p DNG5 NDN5 VDD VDD sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMip5 BP5 PHI_B VINP VSS sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMin5 BN5 PHI_B VINN VSS sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMcp5 BP5 CMG5 CM VSS sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMcn5 BN5 CMG5 CM VSS sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMup5 BP5 UPG5 REFP VSS sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMun5 BN5 UPG5 REFN VSS sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMdp5 BP5 DNG5 REFN VSS sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMdn5 BN5 DNG5 REFP VSS sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XCp5_0 TOPP BP5 cap_cmim w=1.3u l=1.3u
XCp5_1 TOPP BP5 cap_cmim w=1.3u l=1.3u
XCp5_2 TOPP BP5 cap_cmim w=1.3u l=1.3u
XCp5_3 TOPP BP5 cap_cmim w=1.3u l=1.3u
XCp5_4 TOPP BP5 cap_cmim w=1.3u l=1.3u
XCp5_5 TOPP BP5 cap_cmim w=1.3u l=1.3u
XCp5_6 TOPP BP5 cap_cmim w=1.3u l=1.3u
XCp5_7 TOPP BP5 cap_cmim w=1.3u l=1.3u
XCp5_8 TOPP BP5 cap_cmim w=1.3u l=1.3u
XCp5_9 TOPP BP5 cap_cmim w=1.3u l=1.3u
XCp5_10 TOPP BP5 cap_cmim w=1.3u l=1.3u
XCp5_11 TOPP BP5 cap_cmim w=1.3u l=1.3u
XCp5_12 TOPP BP5 cap_cmim w=1.3u l=1.3u
XCp5_13 TOPP BP5 cap_cmim w=1.3u l=1.3u
XCp5_14 TOPP BP5 cap_cmim w=1.3u l=1.3u
XCp5_15 TOPP BP5 cap_cmim w=1.3u l=1.3u
XCp5_16 TOPP BP5 cap_cmim w=1.3u l=1.3u
XCp5_17 TOPP BP5 cap_cmim w=1.3u l=1.3u
XCp5_18 TOPP BP5 cap_cmim w=1.3u l=1.3u
XCp5_19 TOPP BP5 cap_cmim w=1.3u l=1.3u
XCp5_20 TOPP BP5 cap_cmim w=1.3u l=1.3u
XCp5_21 TOPP BP5 cap_cmim w=1.3u l=1.3u
XCp5_22 TOPP BP5 cap_cmim w=1.3u l=1.3u
XCp5_23 TOPP BP5 cap_cmim w=1.3u l=1.3u
XCp5_24 TOPP BP5 cap_cmim w=1.3u l=1.3u
XCp5_25 TOPP BP5 cap_cmim w=1.3u l=1.3u
XCp5_26 TOPP BP5 cap_cmim w=1.3u l=1.3u
XCp5_27 TOPP BP5 cap_cmim w=1.3u l=1.3u
XCp5_28 TOPP BP5 cap_cmim w=1.3u l=1.3u
XCp5_29 TOPP BP5 cap_cmim w=1.3u l=1.3u
XCp5_30 TOPP BP5 cap_cmim w=1.3u l=1.3u
XCp5_31 TOPP BP5 cap_cmim w=1.3u l=1.3u
XCn5_0 TOPN BN5 cap_cmim w=1.3u l=1.3u
XCn5_1 TOPN BN5 cap_cmim w=1.3u l=1.3u
XCn5_2 TOPN BN5 cap_cmim w=1.3u l=1.3u
XCn5_3 TOPN BN5 cap_cmim w=1.3u l=1.3u
XCn5_4 TOPN BN5 cap_cmim w=1.3u l=1.3u
XCn5_5 TOPN BN5 cap_cmim w=1.3u l=1.3u
XCn5_6 TOPN BN5 cap_cmim w=1.3u l=1.3u
XCn5_7 TOPN BN5 cap_cmim w=1.3u l=1.3u
XCn5_8 TOPN BN5 cap_cmim w=1.3u l=1.3u
XCn5_9 TOPN BN5 cap_cmim w=1.3u l=1.3u
XCn5_10 TOPN BN5 cap_cmim w=1.3u l=1.3u
XCn5_11 TOPN BN5 cap_cmim w=1.3u l=1.3u
XCn5_12 TOPN BN5 cap_cmim w=1.3u l=1.3u
XCn5_13 TOPN BN5 cap_cmim w=1.3u l=1.3u
XCn5_14 TOPN BN5 cap_cmim w=1.3u l=1.3u
XCn5_15 TOPN BN5 cap_cmim w=1.3u l=1.3u
XCn5_16 TOPN BN5 cap_cmim w=1.3u l=1.3u
XCn5_17 TOPN BN5 cap_cmim w=1.3u l=1.3u
XCn5_18 TOPN BN5 cap_cmim w=1.3u l=1.3u
XCn5_19 TOPN BN5 cap_cmim w=1.3u l=1.3u
XCn5_20 TOPN BN5 cap_cmim w=1.3u l=1.3u
XCn5_21 TOPN BN5 cap_cmim w=1.3u l=1.3u
XCn5_22 TOPN BN5 cap_cmim w=1.3u l=1.3u
XCn5_23 TOPN BN5 cap_cmim w=1.3u l=1.3u
XCn5_24 TOPN BN5 cap_cmim w=1.3u l=1.3u
XCn5_25 TOPN BN5 cap_cmim w=1.3u l=1.3u
XCn5_26 TOPN BN5 cap_cmim w=1.3u l=1.3u
XCn5_27 TOPN BN5 cap_cmim w=1.3u l=1.3u
XCn5_28 TOPN BN5 cap_cmim w=1.3u l=1.3u
XCn5_29 TOPN BN5 cap_cmim w=1.3u l=1.3u
XCn5_30 TOPN BN5 cap_cmim w=1.3u l=1.3u
XCn5_31 TOPN BN5 cap_cmim w=1.3u l=1.3u

* group 4, 16 units a side
XMq4p1 Mq4_s1 UP4 VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMq4p2 Mq4_s2 DN4 Mq4_s1 VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMq4p3 Q4 PHI_B Mq4_s2 VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMq4n1 Q4 UP4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMq4n2 Q4 DN4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMq4n3 Q4 PHI_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMc4n1 NCM4 Q4 Mc4_s1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMc4n2 Mc4_s1 NUP4 Mc4_s2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMc4n3 Mc4_s2 NDN4 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMc4p1 NCM4 Q4 VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMc4p2 NCM4 NUP4 VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMc4p3 NCM4 NDN4 VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMcd4n CMG4 NCM4 VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMcd4p CMG4 NCM4 VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMu4n1 NUP4 NCM4 Mu4_s1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMu4n2 Mu4_s1 PHI_BN Mu4_s2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMu4n3 Mu4_s2 UP4 VSS VSS sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMu4p1 NUP4 UP4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMu4p2 NUP4 PHI_BN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMu4p3 NUP4 NCM4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMud4n UPG4 NUP4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMud4p UPG4 NUP4 VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMd4n1 NDN4 NCM4 Md4_s1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMd4n2 Md4_s1 PHI_BN Md4_s2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMd4n3 Md4_s2 DN4 VSS VSS sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMd4p1 NDN4 DN4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMd4p2 NDN4 PHI_BN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMd4p3 NDN4 NCM4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdd4n DNG4 NDN4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdd4p DNG4 NDN4 VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMip4 BP4 PHI_B VINP VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMin4 BN4 PHI_B VINN VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMcp4 BP4 CMG4 CM VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMcn4 BN4 CMG4 CM VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMup4 BP4 UPG4 REFP VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMun4 BN4 UPG4 REFN VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMdp4 BP4 DNG4 REFN VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMdn4 BN4 DNG4 REFP VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XCp4_0 TOPP BP4 cap_cmim w=1.3u l=1.3u
XCp4_1 TOPP BP4 cap_cmim w=1.3u l=1.3u
XCp4_2 TOPP BP4 cap_cmim w=1.3u l=1.3u
XCp4_3 TOPP BP4 cap_cmim w=1.3u l=1.3u
XCp4_4 TOPP BP4 cap_cmim w=1.3u l=1.3u
XCp4_5 TOPP BP4 cap_cmim w=1.3u l=1.3u
XCp4_6 TOPP BP4 cap_cmim w=1.3u l=1.3u
XCp4_7 TOPP BP4 cap_cmim w=1.3u l=1.3u
XCp4_8 TOPP BP4 cap_cmim w=1.3u l=1.3u
XCp4_9 TOPP BP4 cap_cmim w=1.3u l=1.3u
XCp4_10 TOPP BP4 cap_cmim w=1.3u l=1.3u
XCp4_11 TOPP BP4 cap_cmim w=1.3u l=1.3u
XCp4_12 TOPP BP4 cap_cmim w=1.3u l=1.3u
XCp4_13 TOPP BP4 cap_cmim w=1.3u l=1.3u
XCp4_14 TOPP BP4 cap_cmim w=1.3u l=1.3u
XCp4_15 TOPP BP4 cap_cmim w=1.3u l=1.3u
XCn4_0 TOPN BN4 cap_cmim w=1.3u l=1.3u
XCn4_1 TOPN BN4 cap_cmim w=1.3u l=1.3u
XCn4_2 TOPN BN4 cap_cmim w=1.3u l=1.3u
XCn4_3 TOPN BN4 cap_cmim w=1.3u l=1.3u
XCn4_4 TOPN BN4 cap_cmim w=1.3u l=1.3u
XCn4_5 TOPN BN4 cap_cmim w=1.3u l=1.3u
XCn4_6 TOPN BN4 cap_cmim w=1.3u l=1.3u
XCn4_7 TOPN BN4 cap_cmim w=1.3u l=1.3u
XCn4_8 TOPN BN4 cap_cmim w=1.3u l=1.3u
XCn4_9 TOPN BN4 cap_cmim w=1.3u l=1.3u
XCn4_10 TOPN BN4 cap_cmim w=1.3u l=1.3u
XCn4_11 TOPN BN4 cap_cmim w=1.3u l=1.3u
XCn4_12 TOPN BN4 cap_cmim w=1.3u l=1.3u
XCn4_13 TOPN BN4 cap_cmim w=1.3u l=1.3u
XCn4_14 TOPN BN4 cap_cmim w=1.3u l=1.3u
XCn4_15 TOPN BN4 cap_cmim w=1.3u l=1.3u

* group 3, 8 units a side
XMq3p1 Mq3_s1 UP3 VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMq3p2 Mq3_s2 DN3 Mq3_s1 VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMq3p3 Q3 PHI_B Mq3_s2 VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMq3n1 Q3 UP3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMq3n2 Q3 DN3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMq3n3 Q3 PHI_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMc3n1 NCM3 Q3 Mc3_s1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMc3n2 Mc3_s1 NUP3 Mc3_s2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMc3n3 Mc3_s2 NDN3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMc3p1 NCM3 Q3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMc3p2 NCM3 NUP3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMc3p3 NCM3 NDN3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMcd3n CMG3 NCM3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMcd3p CMG3 NCM3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMu3n1 NUP3 UP3 Mu3_s1 VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMu3n2 Mu3_s1 PHI_BN Mu3_s2 VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMu3n3 Mu3_s2 NCM3 VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMu3p1 NUP3 UP3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMu3p2 NUP3 PHI_BN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMu3p3 NUP3 NCM3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMud3n UPG3 NUP3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMud3p UPG3 NUP3 VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMd3n1 NDN3 DN3 Md3_s1 VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMd3n2 Md3_s1 PHI_BN Md3_s2 VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMd3n3 Md3_s2 NCM3 VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMd3p1 NDN3 DN3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMd3p2 NDN3 PHI_BN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMd3p3 NDN3 NCM3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdd3n DNG3 NDN3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdd3p DNG3 NDN3 VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMip3 BP3 PHI_B VINP VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMin3 BN3 PHI_B VINN VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMcp3 BP3 CMG3 CM VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMcn3 BN3 CMG3 CM VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMup3 BP3 UPG3 REFP VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMun3 BN3 UPG3 REFN VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMdp3 BP3 DNG3 REFN VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMdn3 BN3 DNG3 REFP VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XCp3_0 TOPP BP3 cap_cmim w=1.3u l=1.3u
XCp3_1 TOPP BP3 cap_cmim w=1.3u l=1.3u
XCp3_2 TOPP BP3 cap_cmim w=1.3u l=1.3u
XCp3_3 TOPP BP3 cap_cmim w=1.3u l=1.3u
XCp3_4 TOPP BP3 cap_cmim w=1.3u l=1.3u
XCp3_5 TOPP BP3 cap_cmim w=1.3u l=1.3u
XCp3_6 TOPP BP3 cap_cmim w=1.3u l=1.3u
XCp3_7 TOPP BP3 cap_cmim w=1.3u l=1.3u
XCn3_0 TOPN BN3 cap_cmim w=1.3u l=1.3u
XCn3_1 TOPN BN3 cap_cmim w=1.3u l=1.3u
XCn3_2 TOPN BN3 cap_cmim w=1.3u l=1.3u
XCn3_3 TOPN BN3 cap_cmim w=1.3u l=1.3u
XCn3_4 TOPN BN3 cap_cmim w=1.3u l=1.3u
XCn3_5 TOPN BN3 cap_cmim w=1.3u l=1.3u
XCn3_6 TOPN BN3 cap_cmim w=1.3u l=1.3u
XCn3_7 TOPN BN3 cap_cmim w=1.3u l=1.3u

* group 2, 4 units a side
XMq2p1 Mq2_s1 UP2 VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMq2p2 Mq2_s2 DN2 Mq2_s1 VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMq2p3 Q2 PHI_B Mq2_s2 VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMq2n1 Q2 UP2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMq2n2 Q2 DN2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMq2n3 Q2 PHI_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMc2n1 NCM2 Q2 Mc2_s1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMc2n2 Mc2_s1 NUP2 Mc2_s2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMc2n3 Mc2_s2 NDN2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMc2p1 NCM2 Q2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMc2p2 NCM2 NUP2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMc2p3 NCM2 NDN2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMcd2n CMG2 NCM2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMcd2p CMG2 NCM2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMu2n1 NUP2 UP2 Mu2_s1 VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMu2n2 Mu2_s1 PHI_BN Mu2_s2 VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMu2n3 Mu2_s2 NCM2 VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMu2p1 NUP2 UP2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMu2p2 NUP2 PHI_BN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMu2p3 NUP2 NCM2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMud2n UPG2 NUP2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMud2p UPG2 NUP2 VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMd2n1 NDN2 DN2 Md2_s1 VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMd2n2 Md2_s1 PHI_BN Md2_s2 VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMd2n3 Md2_s2 NCM2 VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMd2p1 NDN2 DN2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMd2p2 NDN2 PHI_BN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMd2p3 NDN2 NCM2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdd2n DNG2 NDN2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdd2p DNG2 NDN2 VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMip2 BP2 PHI_B VINP VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMin2 BN2 PHI_B VINN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMcp2 BP2 CMG2 CM VSS sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMcn2 BN2 CMG2 CM VSS sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMup2 BP2 UPG2 REFP VSS sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMun2 BN2 UPG2 REFN VSS sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMdp2 BP2 DNG2 REFN VSS sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMdn2 BN2 DNG2 REFP VSS sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XCp2_0 TOPP BP2 cap_cmim w=1.3u l=1.3u
XCp2_1 TOPP BP2 cap_cmim w=1.3u l=1.3u
XCp2_2 TOPP BP2 cap_cmim w=1.3u l=1.3u
XCp2_3 TOPP BP2 cap_cmim w=1.3u l=1.3u
XCn2_0 TOPN BN2 cap_cmim w=1.3u l=1.3u
XCn2_1 TOPN BN2 cap_cmim w=1.3u l=1.3u
XCn2_2 TOPN BN2 cap_cmim w=1.3u l=1.3u
XCn2_3 TOPN BN2 cap_cmim w=1.3u l=1.3u

* group 1, 2 units a side
XMq1p1 Mq1_s1 UP1 VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMq1p2 Mq1_s2 DN1 Mq1_s1 VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMq1p3 Q1 PHI_B Mq1_s2 VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMq1n1 Q1 UP1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMq1n2 Q1 DN1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMq1n3 Q1 PHI_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMc1n1 NCM1 Q1 Mc1_s1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMc1n2 Mc1_s1 NUP1 Mc1_s2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMc1n3 Mc1_s2 NDN1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMc1p1 NCM1 Q1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMc1p2 NCM1 NUP1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMc1p3 NCM1 NDN1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMcd1n CMG1 NCM1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMcd1p CMG1 NCM1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMu1n1 NUP1 UP1 Mu1_s1 VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMu1n2 Mu1_s1 PHI_BN Mu1_s2 VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMu1n3 Mu1_s2 NCM1 VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMu1p1 NUP1 UP1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMu1p2 NUP1 PHI_BN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMu1p3 NUP1 NCM1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMud1n UPG1 NUP1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMud1p UPG1 NUP1 VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMd1n1 NDN1 DN1 Md1_s1 VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMd1n2 Md1_s1 PHI_BN Md1_s2 VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMd1n3 Md1_s2 NCM1 VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMd1p1 NDN1 DN1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMd1p2 NDN1 PHI_BN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMd1p3 NDN1 NCM1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdd1n DNG1 NDN1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdd1p DNG1 NDN1 VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMip1 BP1 PHI_B VINP VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMin1 BN1 PHI_B VINN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMcp1 BP1 CMG1 CM VSS sg13_lv_nmos w=0.375u l=0.13u ng=1 as=0.1275p ad=0.1275p ps=1.43u pd=1.43u
XMcn1 BN1 CMG1 CM VSS sg13_lv_nmos w=0.375u l=0.13u ng=1 as=0.1275p ad=0.1275p ps=1.43u pd=1.43u
XMup1 BP1 UPG1 REFP VSS sg13_lv_nmos w=0.375u l=0.13u ng=1 as=0.1275p ad=0.1275p ps=1.43u pd=1.43u
XMun1 BN1 UPG1 REFN VSS sg13_lv_nmos w=0.375u l=0.13u ng=1 as=0.1275p ad=0.1275p ps=1.43u pd=1.43u
XMdp1 BP1 DNG1 REFN VSS sg13_lv_nmos w=0.375u l=0.13u ng=1 as=0.1275p ad=0.1275p ps=1.43u pd=1.43u
XMdn1 BN1 DNG1 REFP VSS sg13_lv_nmos w=0.375u l=0.13u ng=1 as=0.1275p ad=0.1275p ps=1.43u pd=1.43u
XCp1_0 TOPP BP1 cap_cmim w=1.3u l=1.3u
XCp1_1 TOPP BP1 cap_cmim w=1.3u l=1.3u
XCn1_0 TOPN BN1 cap_cmim w=1.3u l=1.3u
XCn1_1 TOPN BN1 cap_cmim w=1.3u l=1.3u

* group 0, 1 unit a side
XMq0p1 Mq0_s1 UP0 VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMq0p2 Mq0_s2 DN0 Mq0_s1 VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMq0p3 Q0 PHI_B Mq0_s2 VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMq0n1 Q0 UP0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMq0n2 Q0 DN0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMq0n3 Q0 PHI_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMc0n1 NCM0 Q0 Mc0_s1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMc0n2 Mc0_s1 NUP0 Mc0_s2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMc0n3 Mc0_s2 NDN0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMc0p1 NCM0 Q0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMc0p2 NCM0 NUP0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMc0p3 NCM0 NDN0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMcd0n CMG0 NCM0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMcd0p CMG0 NCM0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMu0n1 NUP0 UP0 Mu0_s1 VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMu0n2 Mu0_s1 PHI_BN Mu0_s2 VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMu0n3 Mu0_s2 NCM0 VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMu0p1 NUP0 UP0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMu0p2 NUP0 PHI_BN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMu0p3 NUP0 NCM0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMud0n UPG0 NUP0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMud0p UPG0 NUP0 VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMd0n1 NDN0 DN0 Md0_s1 VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMd0n2 Md0_s1 PHI_BN Md0_s2 VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMd0n3 Md0_s2 NCM0 VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMd0p1 NDN0 DN0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMd0p2 NDN0 PHI_BN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMd0p3 NDN0 NCM0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdd0n DNG0 NDN0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdd0p DNG0 NDN0 VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMip0 BP0 PHI_B VINP VSS sg13_lv_nmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
XMin0 BN0 PHI_B VINN VSS sg13_lv_nmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
XMcp0 BP0 CMG0 CM VSS sg13_lv_nmos w=0.188u l=0.13u ng=1 as=0.0639p ad=0.0639p ps=1.056u pd=1.056u
XMcn0 BN0 CMG0 CM VSS sg13_lv_nmos w=0.188u l=0.13u ng=1 as=0.0639p ad=0.0639p ps=1.056u pd=1.056u
XMup0 BP0 UPG0 REFP VSS sg13_lv_nmos w=0.188u l=0.13u ng=1 as=0.0639p ad=0.0639p ps=1.056u pd=1.056u
XMun0 BN0 UPG0 REFN VSS sg13_lv_nmos w=0.188u l=0.13u ng=1 as=0.0639p ad=0.0639p ps=1.056u pd=1.056u
XMdp0 BP0 DNG0 REFN VSS sg13_lv_nmos w=0.188u l=0.13u ng=1 as=0.0639p ad=0.0639p ps=1.056u pd=1.056u
XMdn0 BN0 DNG0 REFP VSS sg13_lv_nmos w=0.188u l=0.13u ng=1 as=0.0639p ad=0.0639p ps=1.056u pd=1.056u
XCp0_0 TOPP BP0 cap_cmim w=1.3u l=1.3u
XCn0_0 TOPN BN0 cap_cmim w=1.3u l=1.3u

* dummy unit, samples with the array and stays at CM
XMipd BPD PHI_B VINP VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMind BND PHI_B VINN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMcpd BPD DUMMY_CM CM VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMcnd BND DUMMY_CM CM VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCpd TOPP BPD cap_cmim w=1.3u l=1.3u
XCnd TOPN BND cap_cmim w=1.3u l=1.3u

* offset trim: OFS4 = 0 pulls TOPP down, OFS4 = 1 pulls TOPN down
* One unit moved from CM to REFN is half an LSB, so bit k has 2^k units on each side.
* A trim plate reaches CM through parallel switches (CM phase, bit off, other sign) and REFN
* through series switches (bit on, this sign, reference phase). The two phases never overlap.
XMos4n OFS4N OFS4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMos4p OFS4N OFS4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMos3n OFS3N OFS3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMos3p OFS3N OFS3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMos2n OFS2N OFS2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMos2p OFS2N OFS2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMos1n OFS1N OFS1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMos1p OFS1N OFS1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMos0n OFS0N OFS0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMos0p OFS0N OFS0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMtan1 TRIM_A PHI_BN Mta_s VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMtan2 Mta_s TRIM_B VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMtap1 TRIM_A PHI_BN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMtap2 TRIM_A TRIM_B VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMtbn1 TRIM_B PHI_B Mtb_s VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMtbn2 Mtb_s TRIM_A VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMtbp1 TRIM_B PHI_B VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMtbp2 TRIM_B TRIM_A VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMtrn TRIM_REF TRIM_A VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMtrp TRIM_REF TRIM_A VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMtcn TRIM_CM TRIM_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMtcp TRIM_CM TRIM_B VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* trim P bit 3
XMtcP3a BTP3 TRIM_CM CM VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMtcP3b BTP3 OFS3N CM VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMtcP3c BTP3 OFS4 CM VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMtrP3a BTP3 OFS3 BTP3_s1 VSS sg13_lv_nmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u ; three in series, so three times the width
XMtrP3b BTP3_s1 OFS4N BTP3_s2 VSS sg13_lv_nmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMtrP3c BTP3_s2 TRIM_REF REFN VSS sg13_lv_nmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XCTP3_0 TOPP BTP3 cap_cmim w=1.3u l=1.3u
XCTP3_1 TOPP BTP3 cap_cmim w=1.3u l=1.3u
XCTP3_2 TOPP BTP3 cap_cmim w=1.3u l=1.3u
XCTP3_3 TOPP BTP3 cap_cmim w=1.3u l=1.3u
XCTP3_4 TOPP BTP3 cap_cmim w=1.3u l=1.3u
XCTP3_5 TOPP BTP3 cap_cmim w=1.3u l=1.3u
XCTP3_6 TOPP BTP3 cap_cmim w=1.3u l=1.3u
XCTP3_7 TOPP BTP3 cap_cmim w=1.3u l=1.3u
* trim P bit 2
XMtcP2a BTP2 TRIM_CM CM VSS sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMtcP2b BTP2 OFS2N CM VSS sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMtcP2c BTP2 OFS4 CM VSS sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMtrP2a BTP2 OFS2 BTP2_s1 VSS sg13_lv_nmos w=2.25u l=0.13u ng=1 as=0.765p ad=0.765p ps=5.18u pd=5.18u
XMtrP2b BTP2_s1 OFS4N BTP2_s2 VSS sg13_lv_nmos w=2.25u l=0.13u ng=1 as=0.765p ad=0.765p ps=5.18u pd=5.18u
XMtrP2c BTP2_s2 TRIM_REF REFN VSS sg13_lv_nmos w=2.25u l=0.13u ng=1 as=0.765p ad=0.765p ps=5.18u pd=5.18u
XCTP2_0 TOPP BTP2 cap_cmim w=1.3u l=1.3u
XCTP2_1 TOPP BTP2 cap_cmim w=1.3u l=1.3u
XCTP2_2 TOPP BTP2 cap_cmim w=1.3u l=1.3u
XCTP2_3 TOPP BTP2 cap_cmim w=1.3u l=1.3u
* trim P bit 1
XMtcP1a BTP1 TRIM_CM CM VSS sg13_lv_nmos w=0.375u l=0.13u ng=1 as=0.1275p ad=0.1275p ps=1.43u pd=1.43u
XMtcP1b BTP1 OFS1N CM VSS sg13_lv_nmos w=0.375u l=0.13u ng=1 as=0.1275p ad=0.1275p ps=1.43u pd=1.43u
XMtcP1c BTP1 OFS4 CM VSS sg13_lv_nmos w=0.375u l=0.13u ng=1 as=0.1275p ad=0.1275p ps=1.43u pd=1.43u
XMtrP1a BTP1 OFS1 BTP1_s1 VSS sg13_lv_nmos w=1.125u l=0.13u ng=1 as=0.3825p ad=0.3825p ps=2.93u pd=2.93u
XMtrP1b BTP1_s1 OFS4N BTP1_s2 VSS sg13_lv_nmos w=1.125u l=0.13u ng=1 as=0.3825p ad=0.3825p ps=2.93u pd=2.93u
XMtrP1c BTP1_s2 TRIM_REF REFN VSS sg13_lv_nmos w=1.125u l=0.13u ng=1 as=0.3825p ad=0.3825p ps=2.93u pd=2.93u
XCTP1_0 TOPP BTP1 cap_cmim w=1.3u l=1.3u
XCTP1_1 TOPP BTP1 cap_cmim w=1.3u l=1.3u
* trim P bit 0
XMtcP0a BTP0 TRIM_CM CM VSS sg13_lv_nmos w=0.188u l=0.13u ng=1 as=0.0639p ad=0.0639p ps=1.056u pd=1.056u
XMtcP0b BTP0 OFS0N CM VSS sg13_lv_nmos w=0.188u l=0.13u ng=1 as=0.0639p ad=0.0639p ps=1.056u pd=1.056u
XMtcP0c BTP0 OFS4 CM VSS sg13_lv_nmos w=0.188u l=0.13u ng=1 as=0.0639p ad=0.0639p ps=1.056u pd=1.056u
XMtrP0a BTP0 OFS0 BTP0_s1 VSS sg13_lv_nmos w=0.562u l=0.13u ng=1 as=0.1911p ad=0.1911p ps=1.804u pd=1.804u
XMtrP0b BTP0_s1 OFS4N BTP0_s2 VSS sg13_lv_nmos w=0.562u l=0.13u ng=1 as=0.1911p ad=0.1911p ps=1.804u pd=1.804u
XMtrP0c BTP0_s2 TRIM_REF REFN VSS sg13_lv_nmos w=0.562u l=0.13u ng=1 as=0.1911p ad=0.1911p ps=1.804u pd=1.804u
XCTP0_0 TOPP BTP0 cap_cmim w=1.3u l=1.3u
* trim N bit 3
XMtcN3a BTN3 TRIM_CM CM VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMtcN3b BTN3 OFS3N CM VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMtcN3c BTN3 OFS4N CM VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMtrN3a BTN3 OFS3 BTN3_s1 VSS sg13_lv_nmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMtrN3b BTN3_s1 OFS4 BTN3_s2 VSS sg13_lv_nmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMtrN3c BTN3_s2 TRIM_REF REFN VSS sg13_lv_nmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XCTN3_0 TOPN BTN3 cap_cmim w=1.3u l=1.3u
XCTN3_1 TOPN BTN3 cap_cmim w=1.3u l=1.3u
XCTN3_2 TOPN BTN3 cap_cmim w=1.3u l=1.3u
XCTN3_3 TOPN BTN3 cap_cmim w=1.3u l=1.3u
XCTN3_4 TOPN BTN3 cap_cmim w=1.3u l=1.3u
XCTN3_5 TOPN BTN3 cap_cmim w=1.3u l=1.3u
XCTN3_6 TOPN BTN3 cap_cmim w=1.3u l=1.3u
XCTN3_7 TOPN BTN3 cap_cmim w=1.3u l=1.3u
* trim N bit 2
XMtcN2a BTN2 TRIM_CM CM VSS sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMtcN2b BTN2 OFS2N CM VSS sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMtcN2c BTN2 OFS4N CM VSS sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMtrN2a BTN2 OFS2 BTN2_s1 VSS sg13_lv_nmos w=2.25u l=0.13u ng=1 as=0.765p ad=0.765p ps=5.18u pd=5.18u
XMtrN2b BTN2_s1 OFS4 BTN2_s2 VSS sg13_lv_nmos w=2.25u l=0.13u ng=1 as=0.765p ad=0.765p ps=5.18u pd=5.18u
XMtrN2c BTN2_s2 TRIM_REF REFN VSS sg13_lv_nmos w=2.25u l=0.13u ng=1 as=0.765p ad=0.765p ps=5.18u pd=5.18u
XCTN2_0 TOPN BTN2 cap_cmim w=1.3u l=1.3u
XCTN2_1 TOPN BTN2 cap_cmim w=1.3u l=1.3u
XCTN2_2 TOPN BTN2 cap_cmim w=1.3u l=1.3u
XCTN2_3 TOPN BTN2 cap_cmim w=1.3u l=1.3u
* trim N bit 1
XMtcN1a BTN1 TRIM_CM CM VSS sg13_lv_nmos w=0.375u l=0.13u ng=1 as=0.1275p ad=0.1275p ps=1.43u pd=1.43u
XMtcN1b BTN1 OFS1N CM VSS sg13_lv_nmos w=0.375u l=0.13u ng=1 as=0.1275p ad=0.1275p ps=1.43u pd=1.43u
XMtcN1c BTN1 OFS4N CM VSS sg13_lv_nmos w=0.375u l=0.13u ng=1 as=0.1275p ad=0.1275p ps=1.43u pd=1.43u
XMtrN1a BTN1 OFS1 BTN1_s1 VSS sg13_lv_nmos w=1.125u l=0.13u ng=1 as=0.3825p ad=0.3825p ps=2.93u pd=2.93u
XMtrN1b BTN1_s1 OFS4 BTN1_s2 VSS sg13_lv_nmos w=1.125u l=0.13u ng=1 as=0.3825p ad=0.3825p ps=2.93u pd=2.93u
XMtrN1c BTN1_s2 TRIM_REF REFN VSS sg13_lv_nmos w=1.125u l=0.13u ng=1 as=0.3825p ad=0.3825p ps=2.93u pd=2.93u
XCTN1_0 TOPN BTN1 cap_cmim w=1.3u l=1.3u
XCTN1_1 TOPN BTN1 cap_cmim w=1.3u l=1.3u
* trim N bit 0
XMtcN0a BTN0 TRIM_CM CM VSS sg13_lv_nmos w=0.188u l=0.13u ng=1 as=0.0639p ad=0.0639p ps=1.056u pd=1.056u
XMtcN0b BTN0 OFS0N CM VSS sg13_lv_nmos w=0.188u l=0.13u ng=1 as=0.0639p ad=0.0639p ps=1.056u pd=1.056u
XMtcN0c BTN0 OFS4N CM VSS sg13_lv_nmos w=0.188u l=0.13u ng=1 as=0.0639p ad=0.0639p ps=1.056u pd=1.056u
XMtrN0a BTN0 OFS0 BTN0_s1 VSS sg13_lv_nmos w=0.562u l=0.13u ng=1 as=0.1911p ad=0.1911p ps=1.804u pd=1.804u
XMtrN0b BTN0_s1 OFS4 BTN0_s2 VSS sg13_lv_nmos w=0.562u l=0.13u ng=1 as=0.1911p ad=0.1911p ps=1.804u pd=1.804u
XMtrN0c BTN0_s2 TRIM_REF REFN VSS sg13_lv_nmos w=0.562u l=0.13u ng=1 as=0.1911p ad=0.1911p ps=1.804u pd=1.804u
XCTN0_0 TOPN BTN0 cap_cmim w=1.3u l=1.3u

* reference and common-mode decoupling
XCdrefp REFP VSS cap_cmim w=30u l=30u
XCdrefn REFN VSS cap_cmim w=30u l=30u
XCdcm CM VSS cap_cmim w=30u l=30u

* wire estimates
Cw1 TOPP VSS 6f
Cw2 TOPN VSS 6f
Cw3 PHI_B VSS 10f
Cw4 PHI_BN VSS 6f
Cw5 PHI_S VSS 3f
Cw6 BP6 VSS 6.9f
Cw7 BN6 VSS 6.9f
Cw8 CMG6 VSS 1f
Cw9 UPG6 VSS 1f
Cw10 DNG6 VSS 1f
Cw11 BP5 VSS 3.7f
Cw12 BN5 VSS 3.7f
Cw13 CMG5 VSS 1f
Cw14 UPG5 VSS 1f
Cw15 DNG5 VSS 1f
Cw16 BP4 VSS 2.1f
Cw17 BN4 VSS 2.1f
Cw18 CMG4 VSS 1f
Cw19 UPG4 VSS 1f
Cw20 DNG4 VSS 1f
Cw21 BP3 VSS 1.3f
Cw22 BN3 VSS 1.3f
Cw23 CMG3 VSS 1f
Cw24 UPG3 VSS 1f
Cw25 DNG3 VSS 1f
Cw26 BP2 VSS 0.9f
Cw27 BN2 VSS 0.9f
Cw28 CMG2 VSS 1f
Cw29 UPG2 VSS 1f
Cw30 DNG2 VSS 1f
Cw31 BP1 VSS 0.7f
Cw32 BN1 VSS 0.7f
Cw33 CMG1 VSS 1f
Cw34 UPG1 VSS 1f
Cw35 DNG1 VSS 1f
Cw36 BP0 VSS 0.6f
Cw37 BN0 VSS 0.6f
Cw38 CMG0 VSS 1f
Cw39 UPG0 VSS 1f
Cw40 DNG0 VSS 1f

.ends sampler_cdac
