* three fingers of one device, one drawn the other way round, a dummy and a wire
.subckt pair_cell IN OUT CTL VDD VSS
X0 OUT IN VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=0.5u l=0.13u pre_layout=0
X1 VSS IN OUT VSS sg13_lv_nmos ad=0.2p pd=2u as=0.1p ps=1u w=0.5u l=0.13u pre_layout=0
X2 OUT IN VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=0.5u l=0.13u pre_layout=0
X3 OUT IN VDD VDD sg13_lv_pmos ad=0.1p pd=1u as=0.2p ps=2u w=1u l=0.13u pre_layout=0
X4 OUT IN VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=0.5u l=0.2u pre_layout=0
X5 VSS VSS VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.15u l=0.7u pre_layout=0
X6 CTL VSS cap_cmim l=2u w=2u
Cw0 OUT VSS 1.5e-16
.ends pair_cell
