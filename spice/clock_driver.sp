* clock_driver: sampling-edge flip-flop, PHI_S and PHI_B drivers, comparator clock gate

.subckt clock_driver CKD CK SEL CMPEN PHI_S PHI_B CMPCK VDD VSS

* CKD buffers for the flip-flop clocks
XMc1n CB CKD VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; input load seen by the delay line
XMc1p CB CKD VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMc2n CI CB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMc2p CI CB VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

* data input
* There is no reset. SEL is low while the logic is in reset, so the first whole CKD cycle clears the
* flip-flop and PHI_S goes high (tracking) whatever state the operating point left.
XMd1n SB SEL VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMd1p SB SEL VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* master latch, transparent while CKD is high
XMm1n SB CI M1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMm1p SB CB M1 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMm2n M2 M1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMm2p M2 M1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMm3p M1a M2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak clocked keeper
XMm4p M1 CI M1a VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMm4n M1 CB M1b VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMm3n M1b M2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* slave latch, transparent while CKD is low
XMs1n M2 CB S1 VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; sampling path, sized for a fast Q rise
XMs1p M2 CI S1 VDD sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMs2n S2 S1 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMs2p S2 S1 VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMs3p S1a S2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak clocked keeper
XMs4p S1 CB S1a VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMs4n S1 CI S1b VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMs3n S1b S2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* PHI_S buffer, two stages after NOT Q
XMp1n Q S2 VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMp1p Q S2 VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMp2n PHI_S Q VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; falling edge is the sampling instant, under 50 ps into 2 x 4 um gates at ss
XMp2p PHI_S Q VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* PHI_B delay, long-channel stages for at least 100 ps at fast_cold
XMb1n B1 Q VSS VSS sg13_lv_nmos w=0.3u l=0.25u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMb1p B1 Q VDD VDD sg13_lv_pmos w=0.6u l=0.25u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMb2n B2 B1 VSS VSS sg13_lv_nmos w=0.8u l=0.25u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMb2p B2 B1 VDD VDD sg13_lv_pmos w=1.6u l=0.25u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
* PHI_B carries 76 um of switch and decode gates and 110 um of route, about 150 fF. A 1.5/3 um
* driver let it fall in 330 ps at slow_cold, so the input switches were still on when the CM
* switches closed, and the channel's gain rose by 0.7 %.
XMb3n PHI_B B2 VSS VSS sg13_lv_nmos w=5u l=0.13u ng=2 as=0.95p ad=1.7p ps=6.38u pd=11.36u
XMb3p PHI_B B2 VDD VDD sg13_lv_pmos w=10u l=0.13u ng=2 as=1.9p ad=3.4p ps=11.9u pd=20.68u

* CMPCK = NOT(CK) AND CMPEN as a NOR of CK and NOT CMPEN
* CK falling to CMPCK counts against the comparator's 1.2 ns, so the NOR's PMOS are 3.2 um and the
* inverter after it 1 um / 2 um; 1.6 um PMOS and a 0.6 um / 1.2 um inverter cost 36 ps at slow_cold.
XMe1n EB CMPEN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMe1p EB CMPEN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMg1n G CK VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMg2n G EB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMg1p Ga EB VDD VDD sg13_lv_pmos w=3.2u l=0.13u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u
XMg2p G CK Ga VDD sg13_lv_pmos w=3.2u l=0.13u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u
XMk1n GB G VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMk1p GB G VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMk2n CMPCK GB VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; about 20 fF of comparator clock
XMk2p CMPCK GB VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* wire estimates
Cw1 CB VSS 1f
Cw2 CI VSS 1.5f
Cw3 S1 VSS 0.5f
Cw4 Q VSS 1f
Cw5 PHI_S VSS 5f
Cw6 PHI_B VSS 8f
Cw7 CMPCK VSS 4f

.ends clock_driver
