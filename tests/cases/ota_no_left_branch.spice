* the left cascode's source is on nl by mistake, so no left branch exists
.subckt hoybq_ota INP INN OUT IBIAS VDD VSS
X1 nl vcn nl VSS sg13_hv_nmos w=8u l=2u
X2 OUT vcn fr VSS sg13_hv_nmos w=8u l=2u
.ends
