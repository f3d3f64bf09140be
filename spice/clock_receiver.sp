* clock_receiver: CML clock input to the CMOS master clock CK

.subckt clock_receiver CLKP CLKN CK VDD VSS

* termination to the input bias
XRtp CLKP VB VSS rppd w=4u l=0.5u ; 50 ohm with its contacts
XRtn CLKN VB VSS rppd w=4u l=0.5u
XRbt VDD VB VSS rppd w=0.5u l=46u ; divider at 0.8 VDD, 10 uA at typical
XRbb VB VSS VSS rppd w=0.5u l=184u
XCb VB VSS cap_cmim w=10u l=10u ; holds VB against input common mode

* bias reference, 10 uA at typical
XRref VDD NR VSS rppd w=0.5u l=140u
XMr NR NR VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* input pair
XMt TS NR VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 4:1 mirror, about 50 uA as the tail sits at a higher drain voltage
XMa DA CLKP TS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMb DB CLKN TS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRa VDD DA VSS rppd w=0.5u l=23u ; 12 kohm, about 0.6 V swing at typical
XRb VDD DB VSS rppd w=0.5u l=23u

* differential to single ended, two complementary halves
* Minimum-length NMOS here because their halo threshold keeps the low input level nearly off.
XM1 MA DA VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM2 S1 DB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM3 MA MA VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM4 S1 MA VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; 2:1 mirror centres the output swing
XM5 MB DB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM6 T1 DA VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM7 MB MB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM8 T1 MB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* restoring inverters with a cross-coupled pair
* The halves are slow on opposite edges, so the weak cross-coupling sets the crossing halfway and holds the duty cycle.
XMi1n S2 S1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMi1p S2 S1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMj1n T2 T1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMj1p T2 T1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMx1n T2 S2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMx1p T2 S2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMx2n S2 T2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMx2p S2 T2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMi2n S3 S2 VSS VSS sg13_lv_nmos w=2.6u l=0.13u ng=1 as=0.884p ad=0.884p ps=5.88u pd=5.88u
XMi2p S3 S2 VDD VDD sg13_lv_pmos w=5.2u l=0.13u ng=1 as=1.768p ad=1.768p ps=11.08u pd=11.08u
XMj2n T3 T2 VSS VSS sg13_lv_nmos w=2.6u l=0.13u ng=1 as=0.884p ad=0.884p ps=5.88u pd=5.88u ; matches the S3 load
XMj2p T3 T2 VDD VDD sg13_lv_pmos w=5.2u l=0.13u ng=1 as=1.768p ad=1.768p ps=11.08u pd=11.08u
* CK carries about 130 fF: the pair's trunk, both clock drivers, the routed logic's inv_16 root and
* 300 um of route. A 4/8 um stage gave 105 ps falls and 130 ps rises at slow_cold, this one 61 and
* 74 ps (skew_mc, seed 1).
XMi3n CK S3 VSS VSS sg13_lv_nmos w=9u l=0.13u ng=2 as=1.71p ad=3.06p ps=10.14u pd=19.36u
XMi3p CK S3 VDD VDD sg13_lv_pmos w=18u l=0.13u ng=4 as=3.42p ad=4.77p ps=21.42u pd=32.36u

* wire estimates
Cw1 DA VSS 1.5f
Cw2 DB VSS 1.5f
Cw3 S1 VSS 0.5f
Cw4 T1 VSS 0.5f
Cw5 CK VSS 15f

.ends clock_receiver
