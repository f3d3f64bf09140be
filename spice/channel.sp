* channel: clock driver, sampler and DAC, comparator
.subckt channel CKD CK SEL CMPEN VINP VINN
+ UP6 UP5 UP4 UP3 UP2 UP1 UP0 DN6 DN5 DN4 DN3 DN2 DN1 DN0
+ OFS4 OFS3 OFS2 OFS1 OFS0 REFP REFN CM CMP VDD VSS

Xdriver CKD CK SEL CMPEN PHI_S PHI_B CMPCK VDD VSS clock_driver

Xdac VINP VINN PHI_S PHI_B UP6 UP5 UP4 UP3 UP2 UP1 UP0 DN6 DN5 DN4 DN3 DN2 DN1 DN0
+ OFS4 OFS3 OFS2 OFS1 OFS0 REFP REFN CM TOPP TOPN VDD VSS sampler_cdac

* TOPN on the positive input, so CMP = 1 when the sampled input is above the DAC level
Xcomparator TOPN TOPP CMPCK CMP OUTN VDD VSS comparator

* wire estimates
* PHI_S and PHI_B run about 60 um along the array, the top plates about 20 um to the comparator
Cw1 PHI_S VSS 6f
Cw2 PHI_B VSS 6f
Cw3 CMPCK VSS 3f
Cw4 TOPP VSS 2f
Cw5 TOPN VSS 2f
Cw6 OUTN VSS 1f
.ends channel
