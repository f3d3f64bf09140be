* PMOS-input StrongARM comparator with an SR output latch

.subckt comparator INP INN CLK OUTP OUTN VDD VSS

* evaluate while CLK is high
XMck1n CKB CLK VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives the 16 um tail gate and the four resets
XMck1p CKB CLK VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* tail and input pair
* The pair is one finger on purpose. Its drain junctions are most of the X-node capacitance,
* which sets the integration time and so the gain ahead of the latch (fingered, the offset doubles).
XMtail TAIL CKB VDD VDD sg13_lv_pmos w=16u l=0.13u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; a switch, so the pair starts at full current
XMin1 X1 INP TAIL VDD sg13_lv_pmos w=48u l=0.35u ng=1 as=16.32p ad=16.32p ps=96.68u pd=96.68u ; 0.76 mV pair sigma, and a gm large against the latch mismatch
XMin2 X2 INN TAIL VDD sg13_lv_pmos w=48u l=0.35u ng=1 as=16.32p ad=16.32p ps=96.68u pd=96.68u

* cross-coupled latch
XMlp1 Q1 Q2 X1 VDD sg13_lv_pmos w=6u l=0.18u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; L = 0.18 um for a lower |Vth| at 1.08 V and -40 C
XMlp2 Q2 Q1 X2 VDD sg13_lv_pmos w=6u l=0.18u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMln1 Q1 Q2 VSS VSS sg13_lv_nmos w=4u l=0.26u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; L = 0.26 um has the most current per gate area at Vgs = 0.5 V, ss -40 C (nmos gm/ID table)
XMln2 Q2 Q1 VSS VSS sg13_lv_nmos w=4u l=0.26u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* reset while CLK is low
XMrx1 X1 CKB VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMrx2 X2 CKB VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMrq1 Q1 CKB VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMrq2 Q2 CKB VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u

* output inverters
XMb1n NQ1 Q1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMb1p NQ1 Q1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMb2n NQ2 Q2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMb2p NQ2 Q2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* NAND SR latch, holds the decision through reset
XMs1p OUTP NQ2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMs2p OUTP OUTN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMs1n OUTP NQ2 SP VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMs2n SP OUTN VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMs3p OUTN NQ1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMs4p OUTN OUTP VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMs3n OUTN NQ1 SN VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMs4n SN OUTP VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* wire estimates
Cw1 CKB VSS 3f
Cw2 TAIL VSS 1f
Cw3 X1 VSS 1f
Cw4 X2 VSS 1f
Cw5 Q1 VSS 1f
Cw6 Q2 VSS 1f
Cw7 NQ1 VSS 0.5f
Cw8 NQ2 VSS 0.5f
Cw9 OUTP VSS 1f
Cw10 OUTN VSS 1f

.ends comparator
