* flat netlist in the form of an extraction: fingers split into devices, drain and source either way round
.subckt hoybq_ota INP INN OUT IBIAS VDD VSS
X0 fl IBIAS VSS VSS sg13_hv_nmos w=10u l=8u
X1 nl vcn fl VSS sg13_hv_nmos w=4u
+ l=2u
X2 fr vcn OUT VSS sg13_hv_nmos w=4u l=2u
X3 OUT vcn fr VSS sg13_hv_nmos w=4u l=2u
X4 nl vcn fl VSS sg13_hv_nmos w=4u l=2u
X5 OUT vcp pr VDD sg13_hv_pmos w=16u l=1u
C0 fr VSS 1.2f
.ends
