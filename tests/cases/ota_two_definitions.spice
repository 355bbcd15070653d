* the cell is defined twice, as when a netlist is pasted in after an older copy
.subckt hoybq_ota INP INN OUT IBIAS VDD VSS
X1 nl vcn fl VSS sg13_hv_nmos w=8u l=2u
X2 OUT vcn fr VSS sg13_hv_nmos w=8u l=2u
.ends
.subckt hoybq_ota INP INN OUT IBIAS VDD VSS
X1 nl vcn fl VSS sg13_hv_nmos w=8u l=2u
X2 OUT vcn fr VSS sg13_hv_nmos w=8u l=2u
.ends
