* the right cascode is drawn as a PMOS by mistake, so no right branch exists
.subckt hoybq_ota INP INN OUT IBIAS VDD VSS
X1 nl vcn fl VSS sg13_hv_nmos w=8u l=2u
X2 OUT vcn fr VSS sg13_hv_pmos w=8u l=2u
.ends
