* layout_other_cell: a netlist that holds another cell but no .subckt hoybq_ota
.subckt hoybq_bias IBIAS VDD VSS
Xn1 IBIAS IBIAS VSS VSS sg13_hv_nmos w=2u l=8u ng=1
.ends hoybq_bias
