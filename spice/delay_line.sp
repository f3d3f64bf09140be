* delay_line: skew-trim clock line with binary MOS varactor banks

* Every varactor has its gate on N2 and its source and drain on a control line. With the line at 0 V
* the channel forms while N2 is above threshold, so a bank loads the falling edge of N2 (the sampling
* edge) and hardly the rising one. With the line at VDD the bank stays off. Bit i switches a fine bank of
* 2^i units, and in the wide range (RANGE = 1) also a coarse bank of 5 x 2^i units, so it weighs 6 x 2^i.

.subckt delay_line IN OUT CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 RANGE VDD VSS

* clock stages
XMs1n N1 IN VSS VSS sg13_lv_nmos w=0.8u l=0.2u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; L 0.2 um with the third stage keeps CK fall to PHI_S fall above 300 ps at fast_cold
XMs1p N1 IN VDD VDD sg13_lv_pmos w=1.6u l=0.2u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMs2n N2 N1 VSS VSS sg13_lv_nmos w=3.5u l=0.13u ng=2 as=1.19p ad=0.665p ps=8.36u pd=4.26u ; discharges the banks, so it sets the LSB (0.5 ps at fast_cold, 1.0 ps at slow_hot)
XMs2p N2 N1 VDD VDD sg13_lv_pmos w=3.5u l=0.13u ng=2 as=1.19p ad=0.665p ps=8.36u pd=4.26u
XMs3n N3 N2 VSS VSS sg13_lv_nmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs3p N3 N2 VDD VDD sg13_lv_pmos w=2u l=0.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs4n OUT N3 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs4p OUT N3 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* fine banks
XVf5 F5 N2 F5 VSS sg13_lv_nmos w=4.8u l=0.7u ng=32 as=0.957p ad=0.912p ps=17.86u pd=16.96u ; 32 units
XVf4 F4 N2 F4 VSS sg13_lv_nmos w=2.4u l=0.7u ng=16 as=0.501p ad=0.456p ps=9.38u pd=8.48u ; 16 units
XVf3 F3 N2 F3 VSS sg13_lv_nmos w=1.2u l=0.7u ng=8 as=0.273p ad=0.228p ps=5.14u pd=4.24u ; 8 units
XVf2 F2 N2 F2 VSS sg13_lv_nmos w=0.6u l=0.7u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u ; 4 units
XVf1 F1 N2 F1 VSS sg13_lv_nmos w=0.3u l=0.7u ng=2 as=0.102p ad=0.057p ps=1.96u pd=1.06u ; 2 units
XVf0 F0 N2 F0 VSS sg13_lv_nmos w=0.15u l=0.7u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; unit varactor 0.15 x 0.7 um

* fine control lines
* Drivers and MIM decoupling scale with the bank, so every line moves by the same fraction when
* its channel charge returns on the falling edge and the bit weights stay binary.
XMf5n F5 CODE5 VSS VSS sg13_lv_nmos w=4.8u l=0.13u ng=3 as=1.152p ad=1.152p ps=7.84u pd=7.84u
XMf5p F5 CODE5 VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=2 as=0.816p ad=0.456p ps=6.16u pd=3.16u
XCf5 F5 VSS cap_cmim w=10.7u l=10.7u
XMf4n F4 CODE4 VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=2 as=0.816p ad=0.456p ps=6.16u pd=3.16u
XMf4p F4 CODE4 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XCf4 F4 VSS cap_cmim w=7.59u l=7.59u
XMf3n F3 CODE3 VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMf3p F3 CODE3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XCf3 F3 VSS cap_cmim w=5.37u l=5.37u
XMf2n F2 CODE2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMf2p F2 CODE2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCf2 F2 VSS cap_cmim w=3.79u l=3.79u
XMf1n F1 CODE1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMf1p F1 CODE1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCf1 F1 VSS cap_cmim w=2.68u l=2.68u
XMf0n F0 CODE0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMf0p F0 CODE0 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCf0 F0 VSS cap_cmim w=1.9u l=1.9u

* coarse banks
XVc5 C5 N2 C5 VSS sg13_lv_nmos w=24u l=0.7u ng=160 as=4.605p ad=4.56p ps=85.7u pd=84.8u ; 160 units
XVc4 C4 N2 C4 VSS sg13_lv_nmos w=12u l=0.7u ng=80 as=2.325p ad=2.28p ps=43.3u pd=42.4u ; 80 units
XVc3 C3 N2 C3 VSS sg13_lv_nmos w=6u l=0.7u ng=40 as=1.185p ad=1.14p ps=22.1u pd=21.2u ; 40 units
XVc2 C2 N2 C2 VSS sg13_lv_nmos w=3u l=0.7u ng=20 as=0.615p ad=0.57p ps=11.5u pd=10.6u ; 20 units
XVc1 C1 N2 C1 VSS sg13_lv_nmos w=1.5u l=0.7u ng=10 as=0.33p ad=0.285p ps=6.2u pd=5.3u ; 10 units
XVc0 C0 N2 C0 VSS sg13_lv_nmos w=0.75u l=0.7u ng=5 as=0.165p ad=0.165p ps=3.1u pd=3.1u ; 5 units

* coarse control lines, NAND of the code bit and RANGE
XMc5a C5 CODE5 C5m VSS sg13_lv_nmos w=48u l=0.13u ng=24 as=9.72p ad=9.12p ps=61.72u pd=57.12u
XMc5b C5m RANGE VSS VSS sg13_lv_nmos w=48u l=0.13u ng=24 as=9.72p ad=9.12p ps=61.72u pd=57.12u
XMc5c C5 CODE5 VDD VDD sg13_lv_pmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
XMc5d C5 RANGE VDD VDD sg13_lv_pmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
XCc5 C5 VSS cap_cmim w=24u l=24u
XMc4a C4 CODE4 C4m VSS sg13_lv_nmos w=24u l=0.13u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u
XMc4b C4m RANGE VSS VSS sg13_lv_nmos w=24u l=0.13u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u
XMc4c C4 CODE4 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
XMc4d C4 RANGE VDD VDD sg13_lv_pmos w=6u l=0.13u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
XCc4 C4 VSS cap_cmim w=17u l=17u
XMc3a C3 CODE3 C3m VSS sg13_lv_nmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
XMc3b C3m RANGE VSS VSS sg13_lv_nmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
XMc3c C3 CODE3 VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XMc3d C3 RANGE VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XCc3 C3 VSS cap_cmim w=12u l=12u
XMc2a C2 CODE2 C2m VSS sg13_lv_nmos w=6u l=0.13u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
XMc2b C2m RANGE VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
XMc2c C2 CODE2 VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMc2d C2 RANGE VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XCc2 C2 VSS cap_cmim w=8.49u l=8.49u
XMc1a C1 CODE1 C1m VSS sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XMc1b C1m RANGE VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XMc1c C1 CODE1 VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMc1d C1 RANGE VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XCc1 C1 VSS cap_cmim w=6u l=6u
XMc0a C0 CODE0 C0m VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMc0b C0m RANGE VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMc0c C0 CODE0 VDD VDD sg13_lv_pmos w=0.375u l=0.13u ng=1 as=0.1275p ad=0.1275p ps=1.43u pd=1.43u
XMc0d C0 RANGE VDD VDD sg13_lv_pmos w=0.375u l=0.13u ng=1 as=0.1275p ad=0.1275p ps=1.43u pd=1.43u
XCc0 C0 VSS cap_cmim w=4.24u l=4.24u

.ends delay_line
