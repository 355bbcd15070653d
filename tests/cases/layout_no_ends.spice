* layout_no_ends: the OTA netlist cut off after the input pair, without .ends
.subckt hoybq_ota INP INN OUT IBIAS VDD VSS

* input pair and tail
Xin_p fl INP tail VDD sg13_hv_pmos w=40u l=1u ng=8
Xin_n fr INN tail VDD sg13_hv_pmos w=40u l=1u ng=8
Xtail tail vbp VDD VDD sg13_hv_pmos w=8u l=4u ng=4
