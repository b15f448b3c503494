* three-finger load, a two-finger switch drawn both ways round, a dummy and a wire
.subckt cell OUT IN BIAS VDD VSS
X0 OUT BIAS VSS VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=16u pre_layout=0
X1 OUT BIAS VSS VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=16u pre_layout=0
X2 OUT BIAS VSS VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=16u pre_layout=0
X3 IN VDD OUT VDD sg13_lv_pmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X4 OUT VDD IN VDD sg13_lv_pmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X5 OUT BIAS VSS VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=16u pre_layout=0
X6 VSS VSS cap_cmim l=9.08u w=9.08u
X7 OUT IN cap_cmim l=9.08u w=9.08u
Cw0 OUT VSS 1.5e-15
.ends cell
