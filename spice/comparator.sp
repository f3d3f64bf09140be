* double-tail comparator: PMOS-input integrating stage, NMOS-triggered latch, SR output latch

.subckt comparator INP INN CLK OUTP OUTN VDD VSS

* clock inverter, evaluate while CLK is high; it drives the tail and the two DI resets only
XMck1n CKB CLK VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; CKB falling starts the evaluation
XMck1p CKB CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* integrating stage
* A StrongARM sized for this offset decides too late at slow_cold, because its latch hangs under
* tail and pair. Here the pair only charges DI1 and DI2, and the latch below has the whole supply.
XMtail TAIL CKB VDD VDD sg13_lv_pmos w=2.25u l=0.13u ng=1 as=0.765p ad=0.765p ps=5.18u pd=5.18u ; narrow on purpose, so TAIL sags and the pair integrates at a higher gm/ID
* The pair is four 6 um units a side. Separate instances give each unit its own length error,
* which averages out, where one four-finger device would share a single one.
XMin1a DI1 INP TAIL VDD sg13_lv_pmos w=6u l=0.3u ng=1 as=1.59p ad=1.14p ps=9.53u pd=6.38u
XMin1b DI1 INP TAIL VDD sg13_lv_pmos w=6u l=0.3u ng=1 as=1.59p ad=1.14p ps=9.53u pd=6.38u
XMin1c DI1 INP TAIL VDD sg13_lv_pmos w=6u l=0.3u ng=1 as=1.59p ad=1.14p ps=9.53u pd=6.38u
XMin1d DI1 INP TAIL VDD sg13_lv_pmos w=6u l=0.3u ng=1 as=1.59p ad=1.14p ps=9.53u pd=6.38u
XMin2a DI2 INN TAIL VDD sg13_lv_pmos w=6u l=0.3u ng=1 as=1.59p ad=1.14p ps=9.53u pd=6.38u
XMin2b DI2 INN TAIL VDD sg13_lv_pmos w=6u l=0.3u ng=1 as=1.59p ad=1.14p ps=9.53u pd=6.38u
XMin2c DI2 INN TAIL VDD sg13_lv_pmos w=6u l=0.3u ng=1 as=1.59p ad=1.14p ps=9.53u pd=6.38u
XMin2d DI2 INN TAIL VDD sg13_lv_pmos w=6u l=0.3u ng=1 as=1.59p ad=1.14p ps=9.53u pd=6.38u
* DI resets: 0.3 um devices took over 1 ns to clear DI, and all that time Mj held the latch's
* precharge against its own pull-down, about 45 fC a decision at typical.
XMrd1 DI1 CKB VSS VSS sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
XMrd2 DI2 CKB VSS VSS sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u

* latch, triggered as DI1 and DI2 pass the NMOS threshold
XMj1 Y1 DI1 VSS VSS sg13_lv_nmos w=6u l=0.35u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u ; its mismatch is divided only by the first stage's gain, so it is far from minimum size
XMj2 Y2 DI2 VSS VSS sg13_lv_nmos w=6u l=0.35u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
* NQ1 and NQ2 first fall together until the PMOS pair catches them, and near the threshold they
* stay low while the latch regenerates. That dip is deepest at fast_cold, where SET and RST both
* rose with the former 0.4 um buffer NMOS, so the PMOS pair is wide and the buffers switch low.
* The NMOS are 0.25 um long because their mismatch, unlike the PMOS pair's, reaches the input.
XMln1 NQ1 NQ2 Y1 VSS sg13_lv_nmos w=2u l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMln2 NQ2 NQ1 Y2 VSS sg13_lv_nmos w=2u l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMlp1 NQ1 NQ2 VDD VDD sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMlp2 NQ2 NQ1 VDD VDD sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMpc1 NQ1 CLK VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMpc2 NQ2 CLK VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u

* set and reset buffers
* NQ1 and NQ2 drive inverters only, so their load does not depend on the state the SR latch holds.
* The NMOS are as wide as the PMOS, which keeps the threshold below the common-mode dip above.
XMb1n RST NQ1 VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMb1p RST NQ1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMb2n SET NQ2 VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMb2p SET NQ2 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMsbn SETB SET VSS VSS sg13_lv_nmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u
XMsbp SETB SET VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* SR latch, holds the decision through reset
* CMP carries about 55 fF of routed logic. SETB and RST drive OUTP directly, and the weak
* cross-coupled pair only keeps the state while both drivers are off, so no decision fights it.
XMop OUTP SETB VDD VDD sg13_lv_pmos w=7u l=0.13u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
XMon OUTP RST VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMkan OUTN OUTP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMkap OUTN OUTP VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMkbn OUTP OUTN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMkbp OUTP OUTN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* wire estimates
Cw1 CKB VSS 2f
Cw2 TAIL VSS 1f
Cw3 DI1 VSS 1f
Cw4 DI2 VSS 1f
Cw5 Y1 VSS 0.5f
Cw6 Y2 VSS 0.5f
Cw7 NQ1 VSS 1f
Cw8 NQ2 VSS 1f
Cw9 SET VSS 0.5f
Cw10 RST VSS 0.5f
Cw11 SETB VSS 1f
Cw12 OUTP VSS 1f
Cw13 OUTN VSS 1f

.ends comparator
