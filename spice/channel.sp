* channel: clock driver, sampler and DAC, comparator
.subckt channel CKD CK SEL CMPEN VINP VINN
+ UP6 UP5 UP4 UP3 UP2 UP1 UP0 DN6 DN5 DN4 DN3 DN2 DN1 DN0
+ OFS4 OFS3 OFS2 OFS1 OFS0 REFP REFN CM CMP VDD VSS

Xdriver CKD CK SEL CMPEN PHI_S PHI_B CMPCK VDD VSS clock_driver

Xdac VINP VINN PHI_S PHI_B UP6 UP5 UP4 UP3 UP2 UP1 UP0 DN6 DN5 DN4 DN3 DN2 DN1 DN0
+ OFS4 OFS3 OFS2 OFS1 OFS0 REFP REFN CM TOPP TOPN VDD VSS sampler_cdac

* TOPN on the positive input, so CMP = 1 when the sampled input is above the DAC level
Xcomparator TOPN TOPP CMPCK CMP OUTN VDD VSS comparator

* wire estimates from the floorplan
* The clock driver and the comparator sit together at the array's corner next to the logic, so
* PHI_S, CMPCK and the top plates run 20 um and PHI_B runs the array's 110 um of input switches.
Cw1 PHI_S VSS 3.4f
Cw2 PHI_B VSS 18.6f
Cw3 CMPCK VSS 3.4f
Cw4 TOPP VSS 3.7f
Cw5 TOPN VSS 3.7f
Cw6 OUTN VSS 1f
.ends channel
